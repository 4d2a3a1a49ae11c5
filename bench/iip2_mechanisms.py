"""Uncalibrated IIP2 by mechanism: single mismatches planted in the nominal receiver, each at +d and -d."""

import json
import math
import os
import re
import resource
import signal
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from koumix import iip2, measure, model, raw, spice, tables  # noqa: E402
import mc_iip2  # noqa: E402

SCHEDULE = iip2.SCHEDULE
BIQUAD = ROOT / "circuit" / "koumix_biquad.spice"
TOP = ROOT / "circuit" / "koumix.spice"
PLANTED_BIQUAD = "koumix_biquad_planted"
BODY = ROOT / "bench" / "mc_iip2_blocker.sp"
JOBS = 2
CHANNELS = ("i", "q")
GENERATOR = "python3 bench/iip2_mechanisms.py"
MADE_BY = "signoff sim budget/koumix_budget.toml iip2_mechanisms --corner tt"
PLANTED_NET = "planted"

# one sigma from the spread of many instances of the planted device in one operating point per seed
COUNT = 200
SEEDS = (1, 2, 3)
CURRENT_PER_SQUARE = 100e-9
SWITCH_DRAIN_V = 0.05
LOOP_GAIN = 1e4
# the gate follows the kit's draw by 0.85 to 1 at these biases and 600 draws give the spread within
# 3%, so this bound only catches gross errors, such as an array written with m and without mult
SPREAD_TOLERANCE = 0.25

# the circuit without mismatch is read twice, the second time with a negligible offset on op-amp 1 of
# I, because the bench's a2 moves from run to run with the time-step pattern alone: by 0.18 (I) and
# 0.05 (Q) between these two, and by up to 0.4 in runs with a small step. The pair gives the floor
# and one run's noise. A channel is read only where its odd part lies RESOLUTION times over that
# noise, and it must then be odd in the step to LINEARITY, with two noises of allowance
NULL_STEP = 10e-6
RESOLUTION = 3.0
LINEARITY = 0.2


@dataclass(frozen=True)
class Mechanism:
    key: str
    name: str
    step: float
    target: str

    @property
    def device(self):
        """The device whose spread sets one sigma, and whether the mismatch is that of a pair of them."""
        return ("opamp1", True) if self.target in OPAMPS else (self.target, False)


# each switch by its drain and source nets and its gate, as the core's extraction names them, and
# each channel's op-amp 1 by the instance of its biquad in the top level
SWITCHES = {"switch_i": ("bip", "rfp", "lo0"), "switch_q": ("bqp", "rfp", "lo90")}
OPAMPS = {"opamp1_i": "xbqi", "opamp1_q": "xbqq"}

# the two op-amps are planted one at a time, so that each channel's a2 shows the other channel's
# offset as well as its own. The steps read far over the noise: 5 mV on op-amp 1 and 15 mV on a
# switch read within it in some channels, and disagreed between runs by more than it
MECHANISMS = (
    Mechanism("opamp1_i", "op-amp 1 input offset, I channel", 20e-3, "opamp1_i"),
    Mechanism("opamp1_q", "op-amp 1 input offset, Q channel", 20e-3, "opamp1_q"),
    Mechanism("switch_i", "switch threshold, I quad", 60e-3, "switch_i"),
    Mechanism("switch_q", "switch threshold, Q quad", 60e-3, "switch_q"),
)
NULL = Mechanism("null", "op-amp 1 input offset, I channel, negligible", NULL_STEP, "opamp1_i")


# netlists

def subcircuit(lines, name):
    """The indices of the body of .subckt name, without its .subckt and .ends lines."""
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise measure.MeasureError(f"{len(starts)} definitions of subcircuit {name}, not one")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().split()[:1] == [".ends"]:
            return range(starts[0] + 1, index)
    raise measure.MeasureError(f"subcircuit {name} has no .ends")


def device(lines, cell, match):
    """Index and words of the one transistor in cell whose words satisfy match."""
    found = []
    for index in subcircuit(lines, cell):
        words = lines[index].split()
        if len(words) > 5 and words[0].lower().startswith("x") and "fet" in words[5] and match(words):
            found.append(index)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} transistors in {cell} match, not one")
    return found[0], lines[found[0]].split()


def parameters(words):
    """The instance parameters of a transistor line, name -> text."""
    found = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise measure.MeasureError(f"unreadable instance parameter {word!r} on {words[0]}")
        found[name.lower()] = value
    return found


def gate_area(words):
    """Gate area in um2 by which the kit scales a device's mismatch: w l mult."""
    found = parameters(words)
    try:
        return float(found["w"]) * float(found["l"]) * float(found.get("mult", 1))
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{words[0]} has no numeric w and l") from None


def switch_line(lines, drain, source, gate):
    index, words = device(lines, "koumix_core", lambda words: {words[1], words[3]} == {drain, source})
    if words[2] != gate:
        raise measure.MeasureError(f"the switch from {source} to {drain} is driven by {words[2]}, not {gate}")
    return index, words


def input_line(lines):
    """The op-amp's input device at its inp port, where the planted offset sits."""
    return device(lines, "koumix_opamp", lambda words: words[2] == "inp")


def unused(lines, net):
    if any(net in line.split() for line in lines):
        raise measure.MeasureError(f"the netlist already has a net {net}")


def plant_threshold(text, volts, drain, source, gate):
    """The netlist with the switch's threshold raised by volts: a source of -volts in series with its gate."""
    lines = text.splitlines()
    unused(lines, PLANTED_NET)
    index, words = switch_line(lines, drain, source, gate)
    words[2] = PLANTED_NET
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"v{PLANTED_NET} {PLANTED_NET} {gate} dc {-volts:.6e}")
    return "\n".join(lines) + "\n"


def plant_offset(text, volts):
    """The biquad renamed to PLANTED_BIQUAD, with volts of input offset on op-amp 1.

    The offset is a source in series with the op-amp's inp port.
    """
    lines = text.splitlines()
    unused(lines, PLANTED_NET)
    body = subcircuit(lines, "koumix_biquad")
    found = [index for index in body if lines[index].split()[:1] == ["xop1"]]
    if len(found) != 1 or lines[found[0]].split()[-1] != "koumix_opamp":
        raise measure.MeasureError("the biquad has no single op-amp 1 (xop1 ... koumix_opamp)")
    lines[body.start - 1] = lines[body.start - 1].replace("koumix_biquad", PLANTED_BIQUAD, 1)
    lines[body.stop] = f".ends {PLANTED_BIQUAD}"
    words = lines[found[0]].split()
    net = words[1]
    words[1] = PLANTED_NET
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"v{PLANTED_NET} {PLANTED_NET} {net} dc {volts:.6e}")
    return "\n".join(lines) + "\n"


def plant_channel(text, instance):
    """The top level with one biquad instance taken from PLANTED_BIQUAD."""
    lines = text.splitlines()
    found = [index for index in subcircuit(lines, "koumix") if lines[index].split()[:1] == [instance]]
    if len(found) != 1 or lines[found[0]].split()[-1] != "koumix_biquad":
        raise measure.MeasureError(f"the top level has no single biquad {instance}")
    words = lines[found[0]].split()
    words[-1] = PLANTED_BIQUAD
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


# one sigma

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and the seed replaced.

    ngspice keeps the first seed option of a deck, so a later one can't override the header's.
    """
    lines, seeds, switches = [], 0, 0
    for line in text.splitlines():
        if line.lower().startswith(".option") and re.search(r"\bseed\s*=", line, re.IGNORECASE):
            line, count = re.subn(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.IGNORECASE)
            seeds += count
        elif re.fullmatch(r"\.param\s+mc_mm_switch\s*=\s*\S+", line.strip(), re.IGNORECASE):
            line = ".param MC_MM_SWITCH=1"
            switches += 1
        lines.append(line)
    if seeds != 1 or switches != 1:
        raise measure.MeasureError(f"the header sets the seed {seeds} times and MC_MM_SWITCH {switches} times, not once")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Condition:
    """A device's bias for its spread: drain current (A) and drain-source voltage (V); NMOS sources sit at vcm."""

    words: tuple
    current: float
    drain: float


def spread_deck(folder, seed, conditions, header):
    """An operating point of COUNT copies of each device at its condition, with the kit's mismatch on.

    A loop sets each gate so that the copy carries its current at its drain voltage, and the spread of
    the gates is the offset that a source in series with the gate stands for. The gate follows the
    kit's threshold draw by less than one (0.88 for op-amp 1's input device in moderate inversion),
    and a diode-connected copy would read less again, because its drain follows its gate.
    """
    copy = Path(folder) / f"spread_{seed}_header.spice"
    copy.write_text(mismatch_header(Path(header).read_text(), seed))
    lines = [f"* threshold spread, seed {seed}", f".include {copy}", "vsupply supply 0 {vdd}", "vvcm vcm 0 {0.3 * vdd}"]
    for label, condition in conditions.items():
        words = condition.words
        rest = " ".join(words[5:])
        if "pfet" in words[5]:
            lines.append(f"vr{label} supply r{label} dc {condition.drain:.6e}")
        else:
            lines.append(f"vr{label} r{label} vcm dc {condition.drain:.6e}")
        for index in range(COUNT):
            node = f"{label}_{index}"
            if "pfet" in words[5]:
                lines += [f"x{node} d{node} {node} supply supply {rest}", f"i{node} d{node} 0 dc {condition.current:.6e}"]
            else:
                lines += [f"x{node} d{node} {node} vcm 0 {rest}", f"i{node} supply d{node} dc {condition.current:.6e}"]
            lines.append(f"e{node} {node} 0 d{node} r{label} {LOOP_GAIN:g}")
    path = Path(folder) / f"spread_{seed}.sp"
    path.write_text("\n".join(lines + [".control", "op", f"write spread_{seed}.raw", ".endc", ".end", ""]))
    return path


def input_bias(folder, words):
    """Drain current and source-drain voltage of op-amp 1's input device in the biquad bench's operating point."""
    probe = f"@m.xbq.xop1.{words[0].lower()}.m{words[5].lower()}"
    lines = [".control", "op", f"let input_id_a = abs({probe}[id])", f"let input_vds_v = abs({probe}[vds])",
             "print input_id_a input_vds_v", ".endc"]
    text = spice.run(spice.deck("input_bias", folder, mc_iip2.CELLS, ROOT / "bench" / "model_biquad.sp", lines), folder)
    found = spice.printed(text, ["input_id_a", "input_vds_v"])
    if not found["input_id_a"] > 0 or not found["input_vds_v"] > 0:
        raise measure.MeasureError("op-amp 1's input device carries no current in the operating point")
    return found["input_id_a"], found["input_vds_v"]


def switch_current(words):
    """The switch threshold's current, 100 nA a square, as the image-rejection replica takes it."""
    found = parameters(words)
    try:
        return CURRENT_PER_SQUARE * float(found["w"]) * float(found.get("mult", 1)) / float(found["l"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{words[0]} has no numeric w and l") from None


def gate_voltages(plot, label, count=COUNT):
    values = np.array([float(np.real(plot[f"v({label}_{index})"][0])) for index in range(count)])
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a gate voltage of {label} is not finite")
    return values


def spread(draws):
    """Standard deviation over every seed's draws; seeds that draw alike mean that the seed did not reach the kit."""
    for first in range(len(draws)):
        for second in range(first + 1, len(draws)):
            if np.array_equal(draws[first], draws[second]):
                raise measure.MeasureError("two seeds drew the same mismatch")
    values = np.concatenate(draws)
    if values.size < 3:
        raise measure.MeasureError("too few draws for a spread")
    return float(np.std(values, ddof=1))


def kit_coefficient(text, model_name):
    """The kit's threshold mismatch coefficient sw_mm_vth0 of a device type (V um)."""
    found = re.findall(rf"sw_mm_vth0_{re.escape(model_name)}\s*=\s*(\S+)", text, re.IGNORECASE)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} mismatch coefficients for {model_name} in the kit, not one")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"unreadable mismatch coefficient {found[0]!r} for {model_name}") from None


def kit_models(header):
    """The kit's models_global file that the corner's header includes."""
    paths = re.findall(r"^\.include\s+(\S*models_global\.spice)\s*$", Path(header).read_text(), re.MULTILINE)
    if len(paths) != 1:
        raise measure.MeasureError(f"the header includes {len(paths)} models_global files, not one")
    return Path(paths[0])


def sigmas(folder, netlist, header):
    """One device's gate-referred sigma for each planted device, measured at its bias, and the kit's threshold sigma."""
    lines = Path(netlist).read_text().splitlines()
    words = tuple(input_line(lines)[1])
    conditions = {"opamp1": Condition(words, *input_bias(folder, words))}
    for key, switch in SWITCHES.items():
        words = tuple(switch_line(lines, *switch)[1])
        conditions[key] = Condition(words, switch_current(words), SWITCH_DRAIN_V)
    draws = {label: [] for label in conditions}
    for seed in SEEDS:
        spice.run(spread_deck(folder, seed, conditions, header), folder)
        plot = raw.last(Path(folder) / f"spread_{seed}.raw", "operating point")
        for label in conditions:
            draws[label].append(gate_voltages(plot, label))
    kit = kit_models(header).read_text()
    found = {}
    for label, condition in conditions.items():
        words = condition.words
        found[label] = {"measured": spread(draws[label]),
                        "kit": kit_coefficient(kit, words[5]) / math.sqrt(gate_area(words)),
                        "device": words[5], "area_um2": gate_area(words), "current_ua": condition.current * 1e6,
                        "drain_v": condition.drain}
    return found


# blocker runs

def blocker_deck(folder, netlist, includes=(BIQUAD, TOP)):
    """mc_iip2's blocker deck with the given core netlist, biquad and top level, written into folder."""
    level1, level2 = (iip2.emf_amplitude(level) for level in iip2.LEVELS_DBM)
    rise1, rise2 = SCHEDULE.rises
    environ = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    lines = spice.head("blocker", (), environ) + [f".include {path}" for path in includes]
    lines += [
        f".param fblock={iip2.BLOCKER_HZ:.6e} level1={level1:.6e} level2={level2:.6e}",
        f".param rise1={rise1:.6e} rise2={rise2:.6e} ramp={SCHEDULE.ramp:.6e}",
        mc_iip2.OPTIONS,
        ".save " + " ".join(mc_iip2.SAVED),
        f".tran {mc_iip2.STEP} {SCHEDULE.stop:.6e} 0 {mc_iip2.STEP}",
        ".control", "run", "write blocker.raw", ".endc",
        f".include {BODY}",
    ]
    path = Path(folder) / "blocker.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


def prepare(folder, netlist, mechanism=None, volts=0.0):
    """The run folder with its deck and the planted copies: the core netlist, or the biquad and the top level."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocker.raw").unlink(missing_ok=True)
    if mechanism is None:
        return blocker_deck(folder, netlist)
    if mechanism.target in OPAMPS:
        biquad, top = folder / f"{PLANTED_BIQUAD}.spice", folder / "koumix.spice"
        biquad.write_text(plant_offset(BIQUAD.read_text(), volts))
        top.write_text(plant_channel(TOP.read_text(), OPAMPS[mechanism.target]))
        return blocker_deck(folder, netlist, (BIQUAD, biquad, top))
    planted = folder / "cells.spice"
    planted.write_text(plant_threshold(Path(netlist).read_text(), volts, *SWITCHES[mechanism.target]))
    return blocker_deck(folder, planted)


def run_all(paths, jobs=JOBS):
    """Run each deck in its own folder, at most jobs at once; the CPU seconds of each. The first failure stops the rest."""
    waiting, running, cpu = list(paths), {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                path = waiting.pop(0)
                process = spice.start(path, path.parent)
                running[process.pid] = (path, process)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            path, process = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu[path] = usage.ru_utime + usage.ru_stime
            spice.check(path, process.returncode, spice.log_path(path, path.parent).read_text())
    finally:
        for path, process in running.values():
            os.kill(process.pid, signal.SIGTERM)
            os.waitpid(process.pid, 0)
    return cpu


def read_run(folder, schedule=SCHEDULE):
    """Each channel's shifts at the two levels and its a2, from a finished blocker run."""
    plot = raw.last(Path(folder) / "blocker.raw", "transient")
    shifts = {channel: iip2.shifts(plot["time"], plot[f"v(out{channel}p)"] - plot[f"v(out{channel}n)"], schedule)
              for channel in CHANNELS}
    return shifts, iip2.coefficients(shifts)


# budget

def split(plus, minus, floor):
    """The part of a2 odd in the step, which the common floor cancels from, and the even part left over."""
    return (plus - minus) / 2, (plus + minus) / 2 - floor


def at_sigma(odd, step, sigma):
    """a2 scaled from the planted step to one sigma of the mismatch, both in volts."""
    if not step > 0 or not sigma > 0:
        raise measure.MeasureError("the step and the sigma must be positive")
    return odd * sigma / step


def floor_and_noise(nominal, null):
    """Each channel's a2 without mismatch, the mean of the two readings, and one run's noise from their difference."""
    return ({channel: (nominal[channel] + null[channel]) / 2 for channel in CHANNELS},
            {channel: abs(nominal[channel] - null[channel]) / math.sqrt(2) for channel in CHANNELS})


def judge(name, channel, odd, even, noise):
    """Whether the channel is read over the noise, and the failure of a read channel whose a2 is not odd."""
    resolved = abs(odd) >= RESOLUTION * noise
    if resolved and abs(even) > LINEARITY * abs(odd) + 2 * noise:
        return resolved, (f"{name}, channel {channel.upper()}: a2 is not odd in the step "
                          f"(even part {even:.4g} against odd part {odd:.4g} 1/V, noise {noise:.3g})")
    return resolved, None


def mechanism_entry(mechanism, sigma, coefficients, floor, noise, gains):
    """The record of one mechanism and its failures, from the a2 of its two runs, the floor and the noise."""
    one_sigma = sigma["measured"] * (math.sqrt(2) if mechanism.device[1] else 1)
    entry = {"mechanism": mechanism.name, "planted": planted_text(mechanism, one_sigma)}
    failures, under = [], []
    for channel in CHANNELS:
        plus, minus = coefficients["plus"][channel], coefficients["minus"][channel]
        odd, even = split(plus, minus, floor[channel])
        resolved, failure = judge(mechanism.name, channel, odd, even, noise[channel])
        failures += [failure] if failure else []
        under += [] if resolved else [channel]
        a2 = at_sigma(odd, mechanism.step, one_sigma)
        if a2 == 0:
            raise measure.MeasureError(f"{mechanism.name} reads no a2 in channel {channel.upper()}")
        entry[f"a2_{channel}"] = a2
        entry[f"iip2_{channel}_dbm"] = iip2.iip2_dbm(gains[channel], a2)
        entry[f"details_{channel}"] = {"a2_plus": plus, "a2_minus": minus, "odd": odd, "even": even,
                                       "a2_per_mv": odd / (mechanism.step * 1e3), "resolved": resolved}
    if len(under) == len(CHANNELS):
        failures.append(f"{mechanism.name}: the step reads within the noise in both channels")
    entry.update(key=mechanism.key, step_mv=mechanism.step * 1e3, sigma_mv=one_sigma * 1e3)
    return entry, failures


def planted_text(mechanism, one_sigma):
    if mechanism.target in OPAMPS:
        channel = mechanism.target[-1].upper()
        return (f"+/-{mechanism.step * 1e3:g} mV in series with op-amp 1's input in the {channel} biquad; "
                f"one sigma {one_sigma * 1e3:.2f} mV for the input pair")
    drain, source, gate = SWITCHES[mechanism.target]
    return (f"+/-{mechanism.step * 1e3:g} mV threshold step on the {gate.upper()} switch from {source} to {drain}; "
            f"one sigma {one_sigma * 1e3:.2f} mV")


def spread_failures(sigma_by_device):
    found = []
    for label, sigma in sigma_by_device.items():
        if abs(sigma["measured"] / sigma["kit"] - 1) > SPREAD_TOLERANCE:
            found.append(f"{label}: the measured spread {sigma['measured'] * 1e3:.3f} mV is more than "
                         f"{SPREAD_TOLERANCE:.0%} from the kit's threshold sigma {sigma['kit'] * 1e3:.3f} mV")
    return found


def run_names():
    return ["nominal", "null"] + [f"{mechanism.key}_{sign}" for mechanism in MECHANISMS for sign in ("plus", "minus")]


def assemble(coefficients, sigma_by_device, gains, conditions):
    """The record from every run's a2 by its name in run_names(), the sigmas and the model's gains."""
    missing = [name for name in run_names() if name not in coefficients]
    if missing:
        raise measure.MeasureError(f"no a2 from the runs {', '.join(missing)}")
    floor, noise = floor_and_noise(coefficients["nominal"], coefficients["null"])
    for channel in CHANNELS:
        if floor[channel] == 0:
            raise measure.MeasureError(f"the runs without mismatch read no a2 in channel {channel.upper()}")
    failures = spread_failures(sigma_by_device)
    entries = []
    for mechanism in MECHANISMS:
        pair = {sign: coefficients[f"{mechanism.key}_{sign}"] for sign in ("plus", "minus")}
        entry, failed = mechanism_entry(mechanism, sigma_by_device[mechanism.device[0]], pair, floor, noise, gains)
        entries.append(entry)
        failures += failed

    def reading(a2):
        return {"a2_i": a2["i"], "a2_q": a2["q"],
                **{f"iip2_{channel}_dbm": iip2.iip2_dbm(gains[channel], a2[channel]) for channel in CHANNELS}}

    return {
        **conditions,
        "offset_mhz": iip2.BEAT_HZ / 1e6,
        "levels_dbm": list(iip2.LEVELS_DBM),
        "model_gain_i_db": 20 * math.log10(gains["i"]),
        "model_gain_q_db": 20 * math.log10(gains["q"]),
        "nominal": reading(coefficients["nominal"]),
        "null": {**reading(coefficients["null"]), "planted": f"{NULL.step * 1e6:g} uV on op-amp 1 of I"},
        "floor": {**reading(floor), "noise_i": noise["i"], "noise_q": noise["q"]},
        "mechanisms": entries,
        "sigma": {label: dict(sigma) for label, sigma in sigma_by_device.items()},
        "passed": not failures,
        "failures": failures,
    }


def report(record, shifts):
    for label, sigma in record["sigma"].items():
        print(f"sigma_{label}_mv = {sigma['measured'] * 1e3:.4f}")
        print(f"sigma_{label}_kit_mv = {sigma['kit'] * 1e3:.4f}")
    for channel in CHANNELS:
        print(f"model_gain_{channel}_db = {record[f'model_gain_{channel}_db']:.4f}")
    for name, pair in shifts.items():
        for channel in CHANNELS:
            print(f"{name}_shift_{channel}_m35_uv = {pair[channel][0] * 1e6:.3f}")
            print(f"{name}_shift_{channel}_m29_uv = {pair[channel][1] * 1e6:.3f}")
    for name in ("nominal", "null", "floor"):
        for channel in CHANNELS:
            print(f"{name}_a2_{channel} = {record[name][f'a2_{channel}']:.6e}")
            print(f"{name}_iip2_{channel}_dbm = {record[name][f'iip2_{channel}_dbm']:.3f}")
    for channel in CHANNELS:
        print(f"noise_a2_{channel} = {record['floor'][f'noise_{channel}']:.6e}")
    for entry in record["mechanisms"]:
        key = entry["key"]
        print(f"note: {key} is {entry['mechanism']}, {entry['planted']}")
        print(f"{key}_sigma_mv = {entry['sigma_mv']:.4f}")
        for channel in CHANNELS:
            details = entry[f"details_{channel}"]
            for name in ("a2_plus", "a2_minus", "odd", "even", "a2_per_mv"):
                print(f"{key}_{name}_{channel} = {details[name]:.6e}")
            print(f"{key}_a2_{channel} = {entry[f'a2_{channel}']:.6e}")
            print(f"{key}_iip2_{channel}_dbm = {entry[f'iip2_{channel}_dbm']:.3f}")
            if not details["resolved"]:
                print(f"note: {key} moves channel {channel.upper()} by less than {RESOLUTION:g} times the "
                      f"bench's noise, so its figure there is not read")
    for name, seconds in record["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def main():
    try:
        folder, netlist, header, corner, vdd = environment(
            ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"])
        folder, netlist, header = Path(folder), Path(netlist), Path(header)
        conditions = {"made_by": os.environ.get("MECHANISMS_MADE_BY", MADE_BY), "generator": GENERATOR,
                      "commit": tables.commit(), "corner": corner, "vdd": float(vdd)}
        sigma_by_device = sigmas(folder, netlist, header)
        spread_cpu = cpu_seconds()
        _, parameters = mc_iip2.model_parameters(folder)
        gains = model.dc_gain(folder, parameters)
        model_cpu = cpu_seconds() - spread_cpu

        runs = {"nominal": prepare(folder / "nominal", netlist),
                "null": prepare(folder / "null", netlist, NULL, NULL.step)}
        for mechanism in MECHANISMS:
            for sign, volts in (("plus", mechanism.step), ("minus", -mechanism.step)):
                runs[f"{mechanism.key}_{sign}"] = prepare(folder / f"{mechanism.key}_{sign}", netlist, mechanism, volts)
        cpu = run_all(list(runs.values()))
        found = {name: read_run(path.parent) for name, path in runs.items()}

        record = assemble({name: pair[1] for name, pair in found.items()}, sigma_by_device, gains, conditions)
        record["cpu_s"] = {"spread": round(spread_cpu, 1), "model": round(model_cpu, 1),
                           **{name: round(cpu[path], 1) for name, path in runs.items()}}
        text = json.dumps(record, indent=1, allow_nan=False) + "\n"
    except (RuntimeError, ValueError, raw.RawError, measure.MeasureError, tables.TableError) as error:
        print(f"Error: iip2_mechanisms bench: {error}")
        return 1

    report(record, {name: pair[0] for name, pair in found.items()})
    targets = [folder / "iip2_mechanisms.json"]
    if os.environ.get("MECHANISMS_RECORD"):
        targets.append(Path(os.environ["MECHANISMS_RECORD"]))
    for path in targets:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for failure in record["failures"]:
        print(f"Error: iip2_mechanisms bench: {failure}")
    return 0 if record["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
