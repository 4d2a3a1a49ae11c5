"""Two-tone IIP2 of finished mc_iip2 samples on their own mismatch draws, a check of the DC-shift reading."""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import iip2, measure, raw, spice, tables, twotone  # noqa: E402

sys.path.insert(0, str(ROOT / "bench"))
import mc_iip2  # noqa: E402

OUTPUTS = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
CHANNELS = ("i", "q")
TONE_NAMES = [f"{tone / 1e6:g}mhz" for tone in twotone.TONES_HZ]
RECORDED = ["gain_db", "model_gain_q_db", "model_f0_mhz", "model_q"] + [
    f"{name}_{channel}_{unit}" for channel in CHANNELS
    for name, unit in (("shift", "m35_uv"), ("shift", "m29_uv"), ("slope", "db"), ("iip2", "transistor_dbm"))]
DRAWS_V = 1e-9

# one thread, and the kit's models read as HSPICE writes them, as in the signoff runs whose draws are checked
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"


def label(level):
    return f"m{abs(level):g}" if level < 0 else f"p{level:g}"


def recorded(folder):
    """The input folder's files and the model figures that its bench printed."""
    for name in ("header.spice", "cells.spice", "command.log", "blocker.raw"):
        if not (folder / name).is_file():
            raise RuntimeError(f"{folder} has no {name}")
    found = spice.printed((folder / "command.log").read_text(), RECORDED)
    corner, quality = found["model_f0_mhz"] * 1e6, found["model_q"]
    gains = {channel: twotone.lowpass_gain(10 ** (found[name] / 20), twotone.IM2_HZ, corner, quality)
             for channel, name in (("i", "gain_db"), ("q", "model_gain_q_db"))}
    return found, gains


def deck(folder, run_folder, level):
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    first, second = (iip2.LO_HZ + tone for tone in twotone.TONES_HZ)
    lines = spice.head(f"iip2 two tones at {level:g} dBm each", mc_iip2.CELLS, environ) + [
        f".param f1={first:.6e} f2={second:.6e} level={iip2.emf_amplitude(level):.6e}",
        f".param rise={twotone.RISE:.6e} ramp={twotone.RAMP:.6e}",
        mc_iip2.OPTIONS,
        ".save " + " ".join(OUTPUTS),
        f".tran {mc_iip2.STEP} {twotone.STOP:.6e} 0 {mc_iip2.STEP}",
        ".control", "run", "write twotone.raw", ".endc",
        f".include {ROOT / 'bench' / 'iip2_twotone.sp'}",
    ]
    path = run_folder / "twotone.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


def start(folder, run_folder, level):
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "twotone.raw").unlink(missing_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    return spice.start(deck(folder, run_folder, level), run_folder)


def draws_difference(plot, reference):
    """The largest difference of the four outputs at t = 0 between two runs."""
    for run in (plot, reference):
        if run["time"][0] != 0:
            raise measure.MeasureError(f"plot '{run.title}' starts at {run['time'][0]:g} s, not at the operating point")
    return max(abs(float(plot[name][0]) - float(reference[name][0])) for name in OUTPUTS)


def reading(plot):
    """Each channel's phasors over the window, and how steady they are within it."""
    found = {}
    for channel in CHANNELS:
        value = plot[f"v(out{channel}p)"] - plot[f"v(out{channel}n)"]
        whole = twotone.phasors(plot["time"], value)
        halves = twotone.halves(plot["time"], value)
        moved = twotone.spread(plot["time"], value)
        found[channel] = {
            "im2_uv": abs(whole[twotone.IM2_HZ]) * 1e6,
            "tones_uv": [abs(whole[tone]) * 1e6 for tone in twotone.TONES_HZ],
            "halves_tones_db": [halves[tone] for tone in twotone.TONES_HZ],
            "spread_im2_db": moved[twotone.IM2_HZ],
            "spread_tones_db": [moved[tone] for tone in twotone.TONES_HZ],
        }
    return found


def sample(folder, runs, found, gains):
    """The figures of one input folder from its finished runs at each level."""
    reference = raw.last(folder / "blocker.raw", "transient")
    result = {"folder": str(folder), "gain_1mhz": gains, "recorded": found, "levels": {}}
    for level in iip2.LEVELS_DBM:
        code, run_folder, cpu = runs[level]
        path = run_folder / "twotone.sp"
        spice.check(path, code, spice.log_path(path, run_folder).read_text())
        plot = raw.last(run_folder / "twotone.raw", "transient")
        difference = draws_difference(plot, reference)
        if difference > DRAWS_V:
            raise measure.MeasureError(f"the draws differ: the operating point of {run_folder.name} is "
                                       f"{difference * 1e9:.3f} nV off blocker.raw's")
        channels = reading(plot)
        for channel, figures in channels.items():
            figures["iip2_dbm"] = twotone.iip2_dbm(level, figures["im2_uv"] * 1e-6, gains[channel])
        result["levels"][label(level)] = {"run": str(run_folder), "cpu_s": cpu, "draws_nv": difference * 1e9,
                                          "channels": channels}
    low, high = (result["levels"][label(level)]["channels"] for level in iip2.LEVELS_DBM)
    result["slope_db"] = {channel: twotone.slope_db(low[channel]["im2_uv"], high[channel]["im2_uv"]) for channel in CHANNELS}
    return result


def lines(result):
    found = [f"folder = {Path(result['folder']).name}"]
    for channel in CHANNELS:
        found.append(f"gain_{channel}_1mhz_db = {20 * math.log10(result['gain_1mhz'][channel]):.4f}")
    for name, level in result["levels"].items():
        found.append(f"cpu_{name}_s = {level['cpu_s']:.1f}")
        found.append(f"draws_{name}_nv = {level['draws_nv']:.4f}")
        for channel, figures in level["channels"].items():
            found.append(f"im2_{channel}_{name}_uv = {figures['im2_uv']:.3f}")
            for tone, amplitude, change in zip(TONE_NAMES, figures["tones_uv"], figures["halves_tones_db"]):
                found.append(f"tone_{channel}_{tone}_{name}_uv = {amplitude:.2f}")
                found.append(f"halves_{channel}_{tone}_{name}_db = {change:.4f}")
            found.append(f"spread_{channel}_im2_{name}_db = {figures['spread_im2_db']:.4f}")
            found.append(f"iip2_{channel}_{name}_dbm = {figures['iip2_dbm']:.3f}")
    for channel, slope in result["slope_db"].items():
        found.append(f"slope_{channel}_db = {slope:.3f}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", type=Path, nargs="+", help="finished mc_iip2 run folders")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--json", type=Path)
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if len({folder.resolve().name for folder in options.folders}) < len(options.folders):
        parser.error("the run folders' names must differ, since each names its output folder")

    status = 0
    inputs = {}
    for folder in options.folders:
        try:
            inputs[folder] = recorded(folder.resolve())
        except (RuntimeError, measure.MeasureError) as error:
            print(f"Error: {folder.name}: {error}")
            status = 1
    if status:
        return status

    waiting = [(folder, level) for folder in options.folders for level in iip2.LEVELS_DBM]
    running, finished = {}, {}
    while waiting or running:
        while waiting and len(running) < options.jobs:
            folder, level = waiting.pop(0)
            run_folder = options.out.resolve() / folder.name / label(level)
            running[folder, level] = (start(folder.resolve(), run_folder, level), run_folder)
        for key, (process, run_folder) in list(running.items()):
            pid, code, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                finished[key] = (os.waitstatus_to_exitcode(code), run_folder, usage.ru_utime + usage.ru_stime)
                del running[key]
        time.sleep(2)

    results, failures = [], []
    for folder in options.folders:
        found, gains = inputs[folder]
        runs = {level: finished[folder, level] for level in iip2.LEVELS_DBM}
        try:
            result = sample(folder.resolve(), runs, found, gains)
        except (RuntimeError, raw.RawError, measure.MeasureError) as error:
            print(f"Error: {folder.name}: {error}")
            failures.append({"folder": str(folder), "error": str(error)})
            status = 1
            continue
        print("\n".join(lines(result)))
        results.append(result)
    if options.json:
        record = {"generated_by": f"bench/iip2_twotone.py on commit {tables.commit()}", "samples": results,
                  "failures": failures}
        options.json.parent.mkdir(parents=True, exist_ok=True)
        options.json.write_text(json.dumps(record, indent=1, default=float) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
