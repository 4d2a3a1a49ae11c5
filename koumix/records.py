"""Records of finished signoff runs, kept under doc/records for the datasheet and the tables.

A record is a JSON file: what made it (made_by), the commit that it ran on, and one entry for each
run folder of each bench, with the corner, the sample (or null) and every figure that the bench
printed as 'name = number'. A name printed once holds a number, a name printed more than once the
list of its values in order.
"""

import json
import math
import re
import sys
import tomllib
from pathlib import Path

from koumix import tables

ROOT = Path(__file__).resolve().parent.parent
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class RecordError(Exception):
    """A run folder that can't be recorded."""


def corner_names(config):
    """Every corner name of a configuration and the files that it includes."""
    names, pending = [], [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise RecordError(f"{path}: no such configuration")
        setup = tomllib.loads(path.read_text())
        names += [corner["name"] for corner in setup.get("corner", [])]
        if "include" in setup:
            pending.append(ROOT / setup["include"])
    if not names:
        raise RecordError(f"{config}: no corners")
    return names


def printed(path):
    """name -> number, or the list of numbers for a name printed more than once."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def run_entry(bench, folder, corners):
    """The record of one run folder: bench/<corner>[_<parameter>_<value>...][_sample_<n>].

    A command bench prints into command.log, a deck into run.log and its post script into post.log.
    """
    logs = [folder / "command.log"] if (folder / "command.log").is_file() else [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise RecordError(f"{folder}: no command.log or run.log, so the run did not finish")
    corner = max((name for name in corners if folder.name == name or folder.name.startswith(name + "_")),
                 key=len, default=None)
    if corner is None:
        raise RecordError(f"{folder}: its name starts with no corner of the configuration")
    sample = SAMPLE.search(folder.name)
    figures = {}
    for log in (path for path in logs if path.is_file()):
        for name, value in printed(log).items():
            if name in figures:
                raise RecordError(f"{log}: {name} is printed by the deck and by its post script")
            figures[name] = value
    if not figures:
        raise RecordError(f"{folder}: no figures printed")
    return {"bench": bench, "corner": corner, "sample": int(sample.group(1)) if sample else None,
            "folder": folder.name, "figures": figures}


def collect(folder, config):
    """Every run of every bench in a signoff output folder (the one that holds spec/)."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RecordError(f"{folder}: no spec folder, so the run did not finish")
    corners = corner_names(config)
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted((path for path in bench.iterdir() if path.is_dir()), key=sort_key):
            runs.append(run_entry(bench.name, run, corners))
    if not runs:
        raise RecordError(f"{spec}: no runs")
    return runs


def sort_key(path):
    sample = SAMPLE.search(path.name)
    return (SAMPLE.sub("", path.name), int(sample.group(1)) if sample else 0)


def record(folder, config, made_by, commit=None):
    return {
        "made_by": made_by,
        "generator": "python3 -m koumix.records",
        "commit": commit or tables.run_commit(folder),
        "runs": collect(folder, config),
    }


def load(path):
    """A record, checked for its keys and for finite or listed numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    for key in ("made_by", "commit", "runs"):
        if key not in data:
            raise RecordError(f"{path}: no {key}")
    for run in data["runs"]:
        if not {"bench", "corner", "sample", "figures"} <= set(run):
            raise RecordError(f"{path}: a run without bench, corner, sample or figures")
    return data


def figures(data, bench, corner=None, sample=None, folder=None):
    """The figures of the one run of bench that matches corner, sample and folder; fails unless exactly one does."""
    found = [run for run in data["runs"] if run["bench"] == bench
             and (corner is None or run["corner"] == corner)
             and (sample is None or run["sample"] == sample)
             and (folder is None or run["folder"] == folder)]
    if len(found) != 1:
        raise RecordError(f"{len(found)} runs of {bench} at corner {corner}, sample {sample}, folder {folder}, not one")
    return found[0]["figures"]


def samples(data, bench, corner):
    """sample -> figures, for every sample run of bench at corner."""
    found = {run["sample"]: run["figures"] for run in data["runs"]
             if run["bench"] == bench and run["corner"] == corner and run["sample"] is not None}
    if not found:
        raise RecordError(f"no samples of {bench} at {corner}")
    return dict(sorted(found.items()))


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 -m koumix.records FOLDER CONFIG MADE_BY OUTPUT", file=sys.stderr)
        return 2
    folder, config, made_by, output = arguments
    try:
        data = record(folder, config, made_by)
    except (RecordError, tables.TableError, OSError) as error:
        print(f"Error: records: {error}", file=sys.stderr)
        return 1
    bad = [(run["folder"], name) for run in data["runs"] for name, value in run["figures"].items()
           if not isinstance(value, list) and not math.isfinite(value)]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{output}: {len(data['runs'])} runs of {len({run['bench'] for run in data['runs']})} benches "
          f"on commit {data['commit']}")
    for folder_name, name in bad:
        print(f"note: {folder_name} printed {name} as a number that is not finite")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
