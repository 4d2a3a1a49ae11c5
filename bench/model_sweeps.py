"""Blocker sweeps of the compiled model at the median and the worst sample of the mismatch record."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import measure, model, records, sweeps, tables  # noqa: E402


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", required=True, help="record of a mismatch run with mc_iip2 samples at tt")
    parser.add_argument("--folder", required=True, help="run folder for the model's decks and raw files")
    parser.add_argument("--json", required=True, help="the sweeps' record")
    parser.add_argument("--rst", required=True, help="the generated reference page")
    parser.add_argument("--made-by", default="make model")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    start = sweeps.cpu_seconds()
    try:
        data, samples = sweeps.read_record(options.record)
        roles = sweeps.choose(samples)
        commit = tables.commit()
        if not model.OSDI.is_file():
            raise measure.MeasureError(f"{model.OSDI} is missing: make build/model/koumix.osdi compiles it")
    except (records.RecordError, measure.MeasureError, tables.TableError) as error:
        print(f"Error: model sweeps: {error}", file=sys.stderr)
        return 1

    folder = sweeps.prepare(options.folder)
    results = {}
    for number in dict.fromkeys(roles.values()):
        held = [role for role, chosen in roles.items() if chosen == number]
        results[number] = sweeps.sweep_sample(folder, f"{' and '.join(held)} sample {number}", samples[number])

    record = sweeps.assemble(options.record, data, samples, roles, results, commit,
                             sweeps.cpu_seconds() - start, options.made_by)
    outputs = {options.json: json.dumps(record, indent=1, allow_nan=False) + "\n", options.rst: sweeps.page(record)}
    for path, text in outputs.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)

    for role, number in roles.items():
        slope = record["slope"][str(number)]
        print(f"{role} sample {number}: slope I {sweeps.number(slope.get('slope_i_db_per_db'), 4)}, "
              f"Q {sweeps.number(slope.get('slope_q_db_per_db'), 4)} dB/dB")
    print(f"{options.json}, {options.rst}: {len(record['failures'])} failures, {record['cpu_s']:.0f} CPU s")
    for failure in record["failures"]:
        print(f"FAIL: {failure}")
    return 0 if record["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
