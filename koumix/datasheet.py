"""The datasheet, doc/datasheet.rst, and its plots, from the records of finished runs under doc/records."""

import argparse
import json
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from koumix import iip2, measure, records  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "koumix.toml"
CROSSED = ROOT / "crossed" / "koumix_crossed.toml"
LAYOUT = ROOT / "doc" / "koumix_core_layout.png"
CORNERS = ("tt", "ss", "ff")
# the 20 mismatch samples at tt are CI's own, from the whole signoff run; make mc records the others
MISMATCH = {"tt": "mc_tt.json", "ss": "mc_ss.json", "ff": "mc_ff.json"}
SPOT_HZ = 1e6
TOLERANCE = 0.02

MODEL_SOURCES = {"mc_ir": "model", "mc_iip2": "model", "model": "model against the extracted core"}
# figures of the model benches that are read on the transistors alone
TRANSISTOR_FIGURES = {"mc_iip2.iip2_floor_dbm": "extracted core"}
NOISE_PARTS = [
    ("tca", "transconductor"),
    ("core", "switches and gating"),
    ("bias", "bias"),
    ("opamp1", "op-amp 1"),
    ("opamp2", "op-amp 2"),
    ("rf", "R_F"),
    ("r1", "R_1"),
    ("r2", "R_2"),
]
IMAGE_TERMS = [
    ("lo_phase_error_deg", None, "LO phase"),
    ("lo_gain_error_db", "gain", "quadrature gain of the LO"),
    ("bq_gain_error_db", "gain", "biquad gain mismatch"),
    ("bq_phase_error_deg", None, "biquad phase mismatch"),
]
LEVEL_KEYS = ("level_dbm", "shift_i_uv", "shift_q_uv", "iip2_shift_i_dbm", "iip2_shift_q_dbm",
              "im2_i_uv", "im2_q_uv", "iip2_tone_i_dbm", "iip2_tone_q_dbm")
SLOPE_KEYS = ("slope_i_db_per_db", "slope_q_db_per_db")
OFFSET_KEYS = ("offset_mhz", "shift_i_uv", "shift_q_uv", "rejection_db")
MECHANISM_KEYS = ("mechanism", "planted", "a2_i", "a2_q", "iip2_i_dbm", "iip2_q_dbm")

DIAGRAM = """\
            koumix_tca                    koumix_core                        koumix_biquad (I, Q)
 rfp,rfn ─► NMOS CS pair, R_deg ─Cc─► I quad (LO0, LO180) ─ bip,bin ─► op-amp 1 ─ op-amp 2 ─► outip,outin
            PMOS loads, CMFB     ─Cc─► Q quad (LO90, LO270) ─ bqp,bqn ─► R_F R_1 R_2 C_1 C_2 ─► outqp,outqn
                                       25% gating, drivers, shunt capacitors
 clk 800 MHz ─► koumix_divider ─ ph0 ph90 ph180 ph270 (50%, 400 MHz) ─► koumix_core
 koumix_bias ─► ib_tca, ib_op1 to ib_op4, vcm"""


class DatasheetError(Exception):
    """A record or figure that the datasheet needs and can't use."""


# reading

def value_list(value, where):
    """Every number of a figure, which holds a number or a list of them."""
    items = value if isinstance(value, list) else [value]
    if not items:
        raise DatasheetError(f"{where} is an empty list")
    found = []
    for item in items:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or math.isnan(item):
            raise DatasheetError(f"{where} holds {item!r}, not a number")
        found.append(float(item))
    return found


def number(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} printed no {name}")
    found = value_list(figures[name], f"{name} of {where}")
    if len(found) != 1:
        raise DatasheetError(f"{name} of {where} holds {len(found)} values, not one")
    if not math.isfinite(found[0]):
        raise DatasheetError(f"{name} of {where} is {found[0]}, not finite")
    return found[0]


def numbers(figures, name, where, count=None):
    if name not in figures:
        raise DatasheetError(f"{where} printed no {name}")
    found = value_list(figures[name], f"{name} of {where}")
    if count is not None and len(found) != count:
        raise DatasheetError(f"{name} of {where} holds {len(found)} values, not {count}")
    if not all(math.isfinite(value) for value in found):
        raise DatasheetError(f"{name} of {where} holds a value that is not finite")
    return found


def corner_run(data, bench, corner):
    """The figures of a bench's own run at a corner, without parameters or samples."""
    return records.figures(data, bench, corner, folder=corner)


def sample_values(data, bench, corner, name, label):
    """The figure name of every sample of bench at corner, in sample order."""
    found = []
    for sample, figures in records.samples(data, bench, corner).items():
        found.append(number(figures, name, f"{bench} sample {sample} at {corner} ({label})"))
    return np.array(found)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


def require(data, keys, where):
    if not isinstance(data, dict):
        raise DatasheetError(f"{where} is not a table of names")
    for key in keys:
        if key not in data:
            raise DatasheetError(f"{where} has no {key}")


def sweep_point(item, keys, where):
    """A point of the sweeps, where null stands for a reading that failed."""
    require(item, keys, where)
    return {key: None if item[key] is None else number(item, key, where) for key in keys}


def sweeps(path):
    """The record of make model's blocker sweeps, and sample -> its level points, slopes and offset points."""
    data = read_json(path)
    name = Path(path).name
    require(data, ("made_by", "commit", "samples", "level", "slope", "offset", "mechanism", "source", "passed",
                   "failures"), name)
    number(data["source"], "a2_offset_mhz", f"{name} source")
    if not isinstance(data["samples"], list) or not data["samples"]:
        raise DatasheetError(f"{name}: samples is not a list of sample numbers")
    if not isinstance(data["passed"], bool) or not isinstance(data["failures"], list):
        raise DatasheetError(f"{name}: passed is not true or false, or failures not a list")
    found = {}
    for sample in data["samples"]:
        key = str(sample)
        parts = {}
        for part in ("level", "slope", "offset"):
            if not isinstance(data[part], dict) or key not in data[part]:
                raise DatasheetError(f"{name}: no {part} for sample {sample}")
            parts[part] = data[part][key]
        if not isinstance(parts["level"], list) or not parts["level"] or not isinstance(parts["offset"], list) \
                or not parts["offset"]:
            raise DatasheetError(f"{name}: sample {sample} has no level or offset points")
        found[sample] = {
            "level": [sweep_point(item, LEVEL_KEYS, f"{name} level, sample {sample}") for item in parts["level"]],
            "slope": sweep_point(parts["slope"], SLOPE_KEYS, f"{name} slope, sample {sample}"),
            "offset": [sweep_point(item, OFFSET_KEYS, f"{name} offset, sample {sample}") for item in parts["offset"]],
        }
    return data, found


def mechanisms(path):
    """The record of single mechanisms planted in the nominal circuit, checked for its keys."""
    data = read_json(path)
    name = Path(path).name
    require(data, ("made_by", "commit", "corner", "vdd", "offset_mhz", "mechanisms", "nominal", "null", "passed",
                   "failures"), name)
    if not isinstance(data["mechanisms"], list) or not data["mechanisms"]:
        raise DatasheetError(f"{name}: mechanisms is not a list of runs")
    for item in data["mechanisms"]:
        require(item, MECHANISM_KEYS, f"{name} mechanism")
        for key in MECHANISM_KEYS[2:]:
            number(item, key, f"{name} mechanism {item['mechanism']}")
        for channel in ("i", "q"):
            require(item, (f"details_{channel}",), f"{name} mechanism {item['mechanism']}")
            require(item[f"details_{channel}"], ("resolved",), f"{name} mechanism {item['mechanism']}, {channel.upper()}")
    for run in ("nominal", "null"):
        for key in ("a2_i", "a2_q", "iip2_i_dbm", "iip2_q_dbm"):
            number(data[run], key, f"{name} {run} run")
    number(data, "vdd", name)
    number(data, "offset_mhz", name)
    return data


def load_all(folder):
    folder = Path(folder)
    found = {"signoff": records.load(folder / "signoff_koumix.json"),
             "crossed": records.load(folder / "crossed.json")}
    for corner in CORNERS:
        name = MISMATCH[corner]
        found[f"mc_{corner}"] = records.load(folder / name)
        found[f"mc_ir100_{corner}"] = records.load(folder / f"mc_ir100_{corner}.json")
    found["sweeps"], found["sweep_points"] = sweeps(folder / "model_sweeps.json")
    found["mechanisms"] = mechanisms(folder / "iip2_mechanisms.json")
    return found


# configuration

def configuration(path, depth=0):
    """Corners, benches, cells and rows of a configuration, the included rows first and marked as the specification's."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        setup = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None
    if "include" in setup:
        found = configuration(ROOT / setup["include"], depth + 1)
    else:
        found = {"corner": [], "bench": [], "cell": [], "spec": []}
    found["corner"] += setup.get("corner", [])
    found["bench"] += setup.get("bench", [])
    found["cell"] += setup.get("cell", [])
    found["spec"] += [dict(spec, origin="project" if depth == 0 else "specification") for spec in setup.get("spec", [])]
    if depth == 0:
        for spec in found["spec"]:
            require(spec, ("name", "about", "figure"), f"{path} row {spec.get('name', '?')}")
            bench = spec["figure"].split(".")[0]
            if not any(item["name"] == bench for item in found["bench"]):
                raise DatasheetError(f"{path}: row {spec['name']} reads bench {bench}, which the configuration lacks")
    return found


def source(setup, bench_name):
    """Where a bench's figures come from: the model, the extracted core or the schematic."""
    if bench_name in MODEL_SOURCES:
        return MODEL_SOURCES[bench_name]
    bench = next(item for item in setup["bench"] if item["name"] == bench_name)
    if "deck" in bench:
        deck = ROOT / bench["deck"]
        if not deck.is_file():
            raise DatasheetError(f"{deck}: no such deck")
        uses_core = "koumix_core.spice" in deck.read_text()
    else:
        uses_core = "koumix_core" in bench.get("cell", [])
    extracted = any(cell.get("name") == "koumix_core" and "extracted" in cell for cell in setup["cell"])
    return "extracted core" if uses_core and extracted else "schematic"


def at_text(value):
    return str(value).lower() if isinstance(value, bool) else str(value)


def choices(value):
    return value if isinstance(value, list) else [value]


def at_summary(at):
    return ", ".join(f"{key} = {' or '.join(at_text(item) for item in choices(value))}" for key, value in at.items())


def holds(folder, key, value):
    return re.search(rf"_{re.escape(key)}_{re.escape(at_text(value))}(?=_|$)", folder) is not None


def folder_matches(folder, corner, at):
    """Whether a run folder holds the row's parameters: the corner alone, or each at-parameter in turn."""
    folder = records.SAMPLE.sub("", folder)
    if not at:
        return folder == corner
    if not folder.startswith(corner + "_"):
        return False
    return all(any(holds(folder, key, option) for option in choices(value)) for key, value in at.items())


def row_runs(data, spec, corner):
    bench, name = spec["figure"].split(".", 1)
    sampled = "samples" in spec
    at = spec.get("at", {})
    runs = [run for run in data["runs"] if run["bench"] == bench and run["corner"] == corner
            and (run["sample"] is not None) == sampled and folder_matches(run.get("folder", ""), corner, at)]
    where = f"{bench} at {corner}" + (f" ({at_summary(at)})" if at else "")
    if not runs:
        raise DatasheetError(f"no run of {where} for row {spec['name']}")
    for key, value in at.items():
        for option in choices(value):
            if not any(holds(run["folder"], key, option) for run in runs):
                raise DatasheetError(f"no run of {bench} at {corner} with {key} = {at_text(option)} for row {spec['name']}")
    return name, runs, where


def worst(spec, values):
    """The value that lies closest to the row's limit, or beyond it furthest."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no values")
    if "min" in spec and "max" in spec:
        return min(values, key=lambda value: min(value - spec["min"], spec["max"] - value))
    if "min" in spec:
        return min(values)
    if "max" in spec:
        return max(values)
    raise DatasheetError(f"row {spec['name']} has neither min nor max")


def row_cell(data, spec, corner):
    """The table cell of a row at a corner: its worst value, or the count of samples flagged for a share."""
    name, runs, where = row_runs(data, spec, corner)
    if spec.get("statistic") == "mean":
        flags = [number(run["figures"], name, f"{where}, sample {run['sample']}") for run in runs]
        if any(flag not in (0.0, 1.0) for flag in flags):
            raise DatasheetError(f"{name} of {where} is not a 0/1 flag in every sample")
        if "samples" in spec and len(flags) != spec["samples"]:
            raise DatasheetError(f"{where} holds {len(flags)} samples, not the row's {spec['samples']}")
        return f"{int(sum(flags))} of {len(flags)}"
    values = []
    for run in runs:
        values += numbers(run["figures"], name, f"{where}, folder {run['folder']}")
    return f"{worst(spec, values):.4g}"


def row_corners(setup, spec):
    """The corners at which a row runs; a row with samples and no corners runs at the typical one alone."""
    names = [corner["name"] for corner in setup["corner"]]
    if "corners" in spec:
        return [name for name in names if name in spec["corners"]]
    if "samples" in spec:
        typical = [corner["name"] for corner in setup["corner"] if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise DatasheetError(f"row {spec['name']} has samples and no corners, and {len(typical)} corners are typical")
        return typical
    return names


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if spec.get("statistic") == "mean":
        text = f"{spec['min']:.0%} of samples or more"
    elif "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"{spec['min']:g}{unit} or more"
    else:
        text = f"{spec['max']:g}{unit} or less"
    if spec.get("at"):
        text += f", at {at_summary(spec['at'])}"
    return text


def row_table(setup, data, origin):
    corners = [corner["name"] for corner in setup["corner"]]
    rows = []
    for spec in setup["spec"]:
        if origin is not None and spec["origin"] != origin:
            continue
        runs_at = row_corners(setup, spec)
        label = spec["about"] + (" (stretch)" if spec.get("stretch") else "")
        cells = [row_cell(data, spec, corner) if corner in runs_at else "" for corner in corners]
        origin_text = TRANSISTOR_FIGURES.get(spec["figure"]) or source(setup, spec["figure"].split(".")[0])
        rows.append([label, limit_text(spec), *cells, origin_text])
    return ["Row", "Limit", *corners, "From"], rows


# statistics and estimates

def percentiles(values):
    """Median and 10th percentile, linear between ranks."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DatasheetError("no values for a percentile")
    return float(np.median(values)), float(np.percentile(values, 10))


def image_term_db(gain_db=0.0, phase_deg=0.0):
    """Image rejection that a gain error and a phase error alone allow: 10 log(4 / (eps^2 + theta^2))."""
    error = (10 ** (gain_db / 20) - 1) ** 2 + math.radians(phase_deg) ** 2
    return math.inf if error == 0 else 10 * math.log10(4 / error)


def noise_parts(figures, where):
    """Each group's part of F - 1, checked against the noise figure."""
    excess = 10 ** (number(figures, "nf_db", where) / 10) - 1
    parts = {name: number(figures, f"nf_part_{name}", where) for name, _ in NOISE_PARTS}
    if any(value < 0 for value in parts.values()):
        raise DatasheetError(f"{where}: a negative nf_part figure")
    total = sum(parts.values())
    if abs(total - excess) > TOLERANCE * excess:
        raise DatasheetError(f"{where}: the nf_part figures sum to {total:.4g}, not F - 1 = {excess:.4g}")
    return parts, excess


def port_admittance(port_ohm, port_farad, lo_hz=iip2.LO_HZ):
    """Admittance that the switched RF port presents to op-amp 1's differential input at baseband.

    Each side of the port conducts into a channel for two quarter periods, with opposite signs, so its
    resistance appears as four times itself, and the Q phases empty the port's capacitance after every
    I phase, which is a switched-capacitor conductance f_LO C.
    """
    if port_ohm <= 0 or port_farad < 0:
        raise DatasheetError("the RF port needs a positive resistance and a capacitance of zero or more")
    return 1 / (4 * port_ohm) + lo_hz * port_farad


def opamp_growth(admittance, transimpedance):
    """The most that op-amp 1's noise power grows by when the frozen noise gain is 1 or more."""
    return (1 + admittance * transimpedance) ** 2


def folding(switch_ohm, port_ohm, port_farad, lo_hz=iip2.LO_HZ, harmonics=20001):
    """Noise folded from the odd LO harmonics 3 and up, against what the fundamental brings down.

    Each odd harmonic k of a 25% LO weighs 1/k^2, and a noise current at the port reaches the switch in
    the ratio of the switch's conductance to the port's whole admittance at k f_LO.
    """
    if min(switch_ohm, port_ohm) <= 0 or port_farad < 0:
        raise DatasheetError("folding needs a positive switch and port resistance")
    conductance = 1 / switch_ohm + 1 / port_ohm
    order = np.arange(3, harmonics + 1, 2, dtype=float)
    fundamental = abs(conductance + 2j * math.pi * lo_hz * port_farad) ** 2
    shares = fundamental / np.abs(conductance + 2j * math.pi * order * lo_hz * port_farad) ** 2
    return float(np.sum(shares / order**2))


FLAT_FOLDING = math.pi**2 / 8 - 1


# text

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def paragraph(*sentences):
    text = " ".join(sentences)
    return textwrap.wrap(text, width=100, break_long_words=False, break_on_hyphens=False) + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def span(values, form):
    """The range of some values as text, a failed reading (null) named as such."""
    if any(value is None for value in values):
        return "failed"
    low, high = min(values), max(values)
    return form.format(low) if form.format(low) == form.format(high) else f"{form.format(low)} to {form.format(high)}"


def run_name(data):
    return f"``{data['made_by']}`` on commit {data['commit']}"


def run_names(items):
    names = [run_name(data) for data in items]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def figure_line(name, alt):
    return [f".. image:: {name}", f"   :alt: {alt}", ""]


def design_section():
    return [
        *heading("Koumix datasheet", "="),
        *paragraph(
            "Koumix is a 400 MHz quadrature receive front end on SKY130 for the body-worn telemetry radio of a",
            "wearable monitoring chip. A source-degenerated transconductor (koumix_tca) turns the RF voltage",
            "into a current, and four non-overlapping 25% LO phases steer that current through two",
            "double-balanced switch quads (koumix_core) into the I or the Q channel, so the whole RF current",
            "flows into one channel at any instant. Each channel is a current-input Tow-Thomas biquad whose",
            "first op-amp holds the mixer output at a virtual ground. Its feedback resistor R_F turns the",
            "downconverted current into the baseband voltage, and the biquad's two poles set the -3 dB corner",
            "near 2 MHz. The LO is an 800 MHz clock divided by two in static CMOS (koumix_divider) and gated to",
            "25% pulses in the core. A constant-gm bias (koumix_bias) feeds the transconductor and the op-amps,",
            "so the gain follows a resistor ratio."),
        "::",
        "",
        *["    " + line for line in DIAGRAM.splitlines()],
        "",
        *paragraph(
            "The conversion gain is (sqrt 2 / pi) g_m R_F eta, where g_m is the degenerated transconductance of",
            "one side and eta the share of its current that reaches the virtual ground. For RF above the LO, Q",
            "leads I by 90 degrees at baseband, and the image lies as far below the LO."),
    ]


def interface_section(setup):
    ports = [
        ["rfp, rfn", "input", "RF input, AC-coupled, driven from a 100 ohm differential source"],
        ["clk", "input", "800 MHz LO clock, rail to rail, through 50 ohm"],
        ["outip, outin", "output", "I baseband output, differential, at VCM"],
        ["outqp, outqn", "output", "Q baseband output, differential, at VCM"],
        ["vdd, vss", "supply", "supply and ground"],
    ]
    conditions = [
        ["Supply (vdd)", "1.4 to 1.6 V"],
        ["Temperature", "-10 to 70 C"],
        ["LO clock", "800 MHz, duty cycle 50 +/- 0.5%, 40 ps edges in the testbenches"],
        ["RF source", "100 ohm differential"],
        ["Load", "2 pF on each baseband output"],
        ["Baseband common mode (VCM)", "0.3 vdd, from the bias block"],
    ]
    return [
        *heading("Interface"),
        *table(["Port", "Direction", "Function"], ports),
        *paragraph(
            "The clock's duty cycle sets the spacing of the I and Q pulses, because the master and the slave of",
            "the divider switch on opposite clock edges."),
        *heading("Operating conditions"),
        *table(["Condition", "Range"], conditions),
        "The results are given at these corners:",
        "",
        *corner_table(setup),
    ]


def corner_table(setup):
    rows = []
    for corner in setup["corner"]:
        passives = f"R {corner.get('res', 'typical')}, C {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["Corner", "Transistors", "Supply", "Temperature", "Passives"], rows)


def results_section(setup, data, iip2_data):
    """The rows' table, with the IIP2 bench's rows from iip2_data, the mismatch run that read them last."""
    merged = dict(data, runs=[run for run in data["runs"] if run["bench"] != "mc_iip2"] +
                  [run for run in iip2_data["runs"] if run["bench"] == "mc_iip2"])
    lines = [
        *heading("Results"),
        *paragraph(
            f"Every figure in these tables comes from {run_name(data)}, except the rows of the IIP2 bench (mc_iip2),",
            f"which come from {run_name(iip2_data)}. Each cell gives the worst value of the",
            "row at that corner, the one closest to its limit, and a share of mismatch samples is given as the",
            "count of samples that the bench flagged at the bar. The last column names what was simulated: the",
            "mixer core as extracted from its layout with the other blocks as schematics (extracted core), a",
            "block alone as a schematic (schematic), or the baseband model from short transistor runs of each",
            "sample (model). A blank cell is a corner at which the row does not run."),
        "Rows of the specification:",
        "",
    ]
    header, rows = row_table(setup, merged, "specification")
    lines += table(header, rows)
    header, rows = row_table(setup, merged, "project")
    if rows:
        lines += ["Rows of the project:", "", *table(header, rows)]
    return lines


def gain_section(data, plots):
    curves = {}
    rows = {}
    for corner in CORNERS:
        rx = corner_run(data, "rx", corner)
        where = f"rx at {corner}"
        tones = numbers(rx, "tone_mhz", where, 6)
        gain_i = numbers(rx, "tone_gain_i_db", where, 6)
        gain_q = numbers(rx, "tone_gain_q_db", where, 6)
        response = model_response(corner_run(data, "model", corner), f"model at {corner}")
        curves[corner] = (tones, gain_i, gain_q, response)
        for tone, value_i, value_q in zip(tones, gain_i, gain_q):
            rows.setdefault(tone, {})[corner] = (value_i, value_q, float(response(tone * 1e6)))
    plots.append(("datasheet_gain.png", plot_gain, curves))

    table_rows = []
    for tone in sorted(rows):
        if set(rows[tone]) != set(CORNERS):
            raise DatasheetError(f"the rx tone at {tone:g} MHz is not at every corner")
        table_rows.append([f"{tone:g}"] + [f"{value:.2f}" for corner in CORNERS for value in rows[tone][corner]])
    header = ["Offset (MHz)"] + [f"{corner} {part}" for corner in CORNERS for part in ("I", "Q", "model")]
    return [
        *heading("Gain against frequency"),
        *paragraph(
            "The rx bench measures the gain of each channel (dB) for six tones above the LO in one",
            "whole-receiver transient. The model's response is (sqrt 2 / pi) g_m R_F eta times a second-order",
            "low-pass with the f0 and Q that the model bench fits to the biquad at the same corner, with g_m,",
            f"R_F and eta from its block runs. Both are from {run_name(data)}."),
        *table(header, table_rows),
        *figure_line("datasheet_gain.png", "Gain against frequency, I and Q points and the model's line, at tt, ss and ff"),
    ]


def model_response(model, where):
    """The model's gain in dB at the given frequencies, from the model bench's parameters."""
    gain = iip2.conversion_gain(number(model, "gm_emf_ms", where) * 1e-3, number(model, "rf_ohm", where),
                                number(model, "eta_i", where))
    f0_hz, quality = number(model, "f0_mhz", where) * 1e6, number(model, "q", where)

    def response(frequency):
        return 20 * np.log10(gain * measure.biquad_magnitude(frequency, 1.0, f0_hz, quality))

    return response


MODEL_FIGURES = [
    ("gm_emf_ms", "g_m per side, referred to the EMF (mS)", "{:.2f}"),
    ("eta_i", "eta, I", "{:.3f}"),
    ("eta_q", "eta, Q", "{:.3f}"),
    ("rf_ohm", "R_F (ohm)", "{:.0f}"),
    ("f0_mhz", "f0 (MHz)", "{:.3f}"),
    ("q", "Q", "{:.3f}"),
    ("cg_model_db", "Model gain at 1 MHz, I (dB)", "{:.2f}"),
    ("cg_model_q_db", "Model gain at 1 MHz, Q (dB)", "{:.2f}"),
    ("cg_rx_i_db", "Transistors at 1 MHz, I (dB)", "{:.2f}"),
    ("cg_rx_q_db", "Transistors at 1 MHz, Q (dB)", "{:.2f}"),
    ("cg_error_db", "Largest difference (dB)", "{:.2f}"),
    ("en_nv", "Input noise density (nV/sqrt Hz)", "{:.3g}"),
    ("fc_khz", "Flicker corner (kHz)", "{:.3g}"),
    ("nf_model_db", "Model noise figure at 1 MHz (dB)", "{:.2f}"),
    ("nf_frozen_db", "Frozen-LO estimate of the model bench (dB)", "{:.2f}"),
]


def model_section(data):
    figures = {corner: corner_run(data, "model", corner) for corner in CORNERS}
    rows = [[label, *(form.format(number(figures[corner], name, f"model at {corner}")) for corner in CORNERS)]
            for name, label, form in MODEL_FIGURES]
    return [
        *heading("Model"),
        *paragraph(
            "The baseband model (model/koumix.va, compiled with OpenVAF) takes its parameters from block runs",
            "at the corner: g_m from the transconductor's AC run, eta from a short transient of the",
            "transconductor, divider and core into ideal virtual grounds, and R_F, f0 and Q from a fit to the",
            "biquad's transimpedance. The model bench compares the model's gain with a short transient of the",
            f"whole receiver on transistors. Figures of {run_name(data)}:"),
        *table(["Parameter", *CORNERS], rows),
    ]


NOISE_ESTIMATES = [
    "RF port resistance, one side (ohm)", "RF port capacitance, one side (fF)", "Switch on-resistance (ohm)",
    "Admittance of the switched port (mS)", "Biquad transimpedance at 1 MHz (kOhm)",
    "Op-amp 1, frozen", "Op-amp 1 with the switched port, at most",
    "Transconductor and switches, frozen", "Folding of flat noise, at most",
    "Folding with the port capacitance, at most", "Noise figure with both estimates, at most (dB)",
]


def noise_estimates(noise, model, mc, corner):
    """The frozen-LO budget of one corner, and the two effects of the switching mixer that it leaves out."""
    parts, excess = noise_parts(noise, f"noise at {corner}")
    where = f"model at {corner}"
    rf_ohm, f0_hz, quality = number(model, "rf_ohm", where), number(model, "f0_mhz", where) * 1e6, number(model, "q", where)
    transimpedance = float(rf_ohm * measure.biquad_magnitude(SPOT_HZ, 1.0, f0_hz, quality))
    label = f"make mc CORNER={corner}"
    port_ohm = float(np.median(sample_values(mc, "mc_ir", corner, "port_r_ohm", label)))
    port_farad = float(np.median(sample_values(mc, "mc_ir", corner, "port_c_ff", label))) * 1e-15
    switch_ohm = float(np.median(sample_values(mc, "mc_ir", corner, "switch_ron_ohm", label)))
    admittance = port_admittance(port_ohm, port_farad)
    opamp = parts["opamp1"]
    rf_side = parts["tca"] + parts["core"]
    added_opamp = opamp * (opamp_growth(admittance, transimpedance) - 1)
    added_folding = rf_side * folding(switch_ohm, port_ohm, port_farad)
    cells = [
        f"{port_ohm:.0f}", f"{port_farad * 1e15:.0f}", f"{switch_ohm:.1f}",
        f"{admittance * 1e3:.3f}", f"{transimpedance / 1e3:.3f}",
        f"{opamp:.3f}", f"{opamp + added_opamp:.3f}",
        f"{rf_side:.3f}", f"{rf_side * FLAT_FOLDING:.3f}", f"{added_folding:.3f}",
        f"{10 * math.log10(1 + excess + added_opamp + added_folding):.2f}",
    ]
    return parts, excess, cells


def noise_section(data, mc, plots):
    parts, excess, estimates = {}, {}, {}
    for corner in CORNERS:
        parts[corner], excess[corner], estimates[corner] = noise_estimates(
            corner_run(data, "noise", corner), corner_run(data, "model", corner), mc[corner], corner)
    plots.append(("datasheet_noise.png", plot_noise, parts))

    budget = [[label, *(f"{parts[corner][name]:.3f}" for corner in CORNERS)] for name, label in NOISE_PARTS]
    budget.append(["Total F - 1", *(f"{excess[corner]:.3f}" for corner in CORNERS)])
    budget.append(["Noise figure (dB)", *(f"{10 * math.log10(1 + excess[corner]):.2f}" for corner in CORNERS)])
    rows = [[label, *(estimates[corner][index] for corner in CORNERS)] for index, label in enumerate(NOISE_ESTIMATES)]
    return [
        *heading("Noise"),
        *paragraph(
            "The DSB noise figure at 1 MHz is an estimate from .noise with the LO frozen in phase LO0, because",
            "ngspice has no periodic noise analysis. One run at 401 MHz refers the noise of the source, the",
            "transconductor, the switches and the bias to the input, and one at 1 MHz takes the I biquad's",
            "output noise, divided by the conversion gain that the noise bench measures in its own short",
            "transient. The table gives each group's part of the excess noise factor F - 1 and the noise",
            f"figure, from {run_name(data)}."),
        *table(["Part of F - 1", *CORNERS], budget),
        *figure_line("datasheet_noise.png", "Parts of the excess noise factor at tt, ss and ff"),
        *paragraph(
            "The frozen state leaves out two effects of the switching mixer. Both are estimated below from",
            "recorded figures, and both estimates are upper bounds."),
        *paragraph(
            "Op-amp 1 sees the RF port through the running mixer, which the frozen state does not show. Each",
            "side of the port is taken as the resistance and capacitance that the mc_ir bench reads with every",
            "switch off at 400 MHz (median of its samples at 1.4 V). Switched by the 25% LO, the port presents",
            "1/(4 R_port) + f_LO C_port to op-amp 1's differential input, because each side conducts into a",
            "channel for half the period with alternating sign, and the Q phases empty its capacitance after",
            "every I phase. That admittance Y adds Y Z_T to op-amp 1's noise gain, where Z_T is the biquad's",
            "transimpedance at 1 MHz from the model bench's R_F, f0 and Q. The bound takes the frozen noise",
            "gain as 1 or more and the added term in phase with it, so op-amp 1's part grows by (1 + Y Z_T)^2",
            "at most."),
        *paragraph(
            "A 25% mixer also folds the noise around every odd LO harmonic k onto the baseband, with weight",
            "1/k^2 for ideal pulses. For noise that stays flat to those harmonics the weights sum to pi^2/8, so",
            f"the transconductor's and the switches' parts grow by {FLAT_FOLDING:.1%} at most. The port",
            "capacitance shunts the harmonics, so the second estimate weighs each harmonic by the share of a",
            "noise current at the port that reaches the switch at k f_LO, against that share at f_LO, with the",
            "switch's on-resistance from mc_ir. The transconductor's own output pole, which is not recorded,",
            "lowers the folding further."),
        *paragraph(f"Port and switch figures are from {run_names(mc[corner] for corner in CORNERS)}."),
        *table(["Estimate", *CORNERS], rows),
    ]


def sample_bar(setup, figure, key):
    """The bar that the samples of a share row are held to, from the row's at-table."""
    for spec in setup["spec"]:
        if spec["figure"] == figure and key in spec.get("at", {}):
            return float(spec["at"][key])
    raise DatasheetError(f"no row of {figure} sets {key}")


def distribution_row(label, values, flags, form):
    if len(flags) != len(values) or any(flag not in (0.0, 1.0) for flag in flags):
        raise DatasheetError(f"{label}: the flags are not one 0/1 value a sample")
    median, tenth = percentiles(values)
    return [label, str(len(values)), form.format(median), form.format(tenth), form.format(float(np.min(values))),
            f"{int(np.sum(flags))} of {len(flags)}"]


def mismatch_section(setup, mc, ir100, plots):
    iip2_bar = sample_bar(setup, "mc_iip2.iip2_ok", "iip2_bar_dbm")
    ir_bar = sample_bar(setup, "mc_ir.ir_ok", "ir_bar_db")
    iip2_values, ir_values = {}, {}
    rows = []
    for corner in CORNERS:
        label = f"make mc CORNER={corner}"
        reported = sample_values(mc[corner], "mc_iip2", corner, "iip2_dbm", label)
        flags = sample_values(mc[corner], "mc_iip2", corner, "iip2_ok", label)
        rows.append(distribution_row(f"IIP2, worse channel (dBm), {corner}", reported, flags, "{:+.1f}"))
        iip2_values[corner] = sample_values(mc[corner], "mc_iip2", corner, "iip2_raw_dbm", label)
        rows.append(distribution_row(f"IIP2, worse channel as read (dBm), {corner}", iip2_values[corner], flags, "{:+.1f}"))
    for corner in CORNERS:
        label = f"make mc CORNER={corner}"
        values = sample_values(mc[corner], "mc_ir", corner, "ir_db", label)
        flags = sample_values(mc[corner], "mc_ir", corner, "ir_ok", label)
        rows.append(distribution_row(f"Image rejection (dB), {corner}", values, flags, "{:.1f}"))
    for corner in CORNERS:
        label = f"mc_ir100 at {corner}"
        ir_values[corner] = sample_values(ir100[corner], "mc_ir", corner, "ir_db", label)
        flags = sample_values(ir100[corner], "mc_ir", corner, "ir_ok", label)
        rows.append(distribution_row(f"Image rejection (dB), {corner}", ir_values[corner], flags, "{:.1f}"))
    plots.append(("datasheet_iip2.png", plot_histogram, iip2_values, iip2_bar, "IIP2, worse channel as read (dBm)"))
    plots.append(("datasheet_image.png", plot_histogram, ir_values, ir_bar, "Image rejection (dB)"))
    # the earlier bench printed no settling figure, so its corners are named in the text instead
    unsettled = []
    for corner in CORNERS:
        samples = records.samples(mc[corner], "mc_iip2", corner)
        if all("settled_i" in figures for figures in samples.values()):
            flags = np.concatenate([sample_values(mc[corner], "mc_iip2", corner, f"settled_{channel}", f"make mc CORNER={corner}")
                                    for channel in ("i", "q")])
            unsettled.append(f"{int(np.sum(flags == 0))} of {len(flags)} channels at {corner}")
    return [
        *heading("Mismatch"),
        *paragraph(
            "The mismatch benches run each sample at 1.4 V and hold it to the bars of the specification's",
            f"mismatch rows ({iip2_bar:+g} dBm for IIP2, {ir_bar:g} dB for image rejection). Each bench takes the",
            "sample's terms from short transistor runs and reads its figure through the model. The IIP2 bench",
            "fits each window with its drift and fails a channel that has not settled, checks that a channel within",
            "10 dB of a bar grows as the square of the blocker level, and gives a channel that its floor can't",
            "resolve as a lower bound, which counts only against a bar that it clears by 6 dB. The figure as",
            "read, before that bound, is given beside it, and the histogram shows that. The samples at ff were",
            "read by the earlier bench, which reported a channel within 20 dB of its floor as the bar itself",
            "without its slope check and read the windows at a 20 ps step cap. Channels that had not settled:",
            f"{', '.join(unsettled)}. The figures come from",
            f"{run_names(mc[corner] for corner in CORNERS)} (mc_ir and mc_iip2), and from",
            f"{run_names(ir100[corner] for corner in CORNERS)} (mc_ir alone)."),
        *table(["Figure", "Samples", "Median", "10th percentile", "Lowest", "At the bar"], rows),
        *figure_line("datasheet_iip2.png", "IIP2 of the worse channel as read over the mismatch samples at tt, ss and ff"),
        *figure_line("datasheet_image.png", "Image rejection over the mismatch samples of mc_ir alone at tt, ss and ff"),
    ]


def image_budget_section(ir100):
    rows = []
    counts = set()
    for name, kind, label in IMAGE_TERMS:
        cells = [label]
        for corner in CORNERS:
            values = np.abs(sample_values(ir100[corner], "mc_ir", corner, name, f"mc_ir100 at {corner}"))
            counts.add(len(values))
            high = float(np.percentile(values, 90))
            if kind == "gain":
                cells += [f"{high:.3f} dB", f"{image_term_db(gain_db=high):.1f}"]
            else:
                cells += [f"{high:.3f} deg", f"{image_term_db(phase_deg=high):.1f}"]
        rows.append(cells)
    whole = ["Whole sample, 10th percentile"]
    agreement = ["Compiled model against the equation, largest difference"]
    for corner in CORNERS:
        label = f"mc_ir100 at {corner}"
        model = sample_values(ir100[corner], "mc_ir", corner, "ir_db", label)
        equation = sample_values(ir100[corner], "mc_ir", corner, "ir_equation_db", label)
        whole += ["", f"{percentiles(model)[1]:.1f}"]
        agreement += ["", f"{float(np.max(np.abs(model - equation))):.2f} dB"]
    rows += [whole, agreement]
    header = ["Term"] + [f"{corner} {part}" for corner in CORNERS for part in ("spread", "IR (dB)")]
    return [
        *heading("Image-rejection budget"),
        *paragraph(
            "The image rejection of each mismatch sample comes from four terms: the phase and gain error",
            "between the I and Q windows that the LO timing sets, and the gain and phase mismatch of the two",
            "biquads at 1 MHz. The spread of each term is the 90th percentile of its magnitude over",
            f"{' or '.join(str(count) for count in sorted(counts))} samples at 1.4 V, and the image rejection",
            "that it alone allows is 10 log(4 / (eps^2 + theta^2)), with eps the gain error as a ratio less",
            "one and theta the phase error in radians. The last row compares the image rejection that mc_ir",
            "reads through the compiled model with the equation's, sample by sample. Figures of",
            f"{run_names(ir100[corner] for corner in CORNERS)}."),
        *table(header, rows),
    ]


def iip2_budget_section(mc, sweep_data, sweep_points, mechanism_data):
    rows = []
    for corner in CORNERS:
        label = f"make mc CORNER={corner}"
        gain_db = float(np.median(sample_values(mc[corner], "mc_iip2", corner, "model_gain_i_db", label)))
        for channel in ("i", "q"):
            values = np.abs(sample_values(mc[corner], "mc_iip2", corner, f"a2_{channel}", label))
            high = float(np.percentile(values, 90))
            rows.append([corner, channel.upper(), f"{float(np.median(values)):.3g}", f"{high:.3g}",
                         f"{iip2.iip2_dbm(10 ** (gain_db / 20), high):+.1f}"])
    offset_mhz = iip2.BEAT_HZ / 1e6
    lines = [
        *heading("IIP2 budget"),
        *paragraph(
            "Each mismatch sample's second-order coefficient a2 (output volts per square volt of EMF) is read",
            f"per channel from the DC shift under a CW blocker {offset_mhz:g} MHz above the LO, at",
            f"{iip2.LEVELS_DBM[0]:g} and {iip2.LEVELS_DBM[1]:g} dBm, on transistors. The table gives its",
            "spread over the samples at 1.4 V and the IIP2 that the 90th percentile of its magnitude allows with the",
            f"model's gain at the corner. Figures of {run_names(mc[corner] for corner in CORNERS)}."),
        *table(["Corner", "Channel", "Median magnitude of a2 (1/V)", "90th percentile (1/V)", "IIP2 there (dBm)"], rows),
        *paragraph(
            f"The blocker sweeps of {run_name(sweep_data)} run the model with the a2 of",
            f"{len(sweep_points)} samples over blocker level and offset.", sweep_data["mechanism"]),
    ]
    rows = []
    for sample, sweep in sweep_points.items():
        row = [str(sample)]
        for key in ("iip2_shift_i_dbm", "iip2_shift_q_dbm", "iip2_tone_i_dbm", "iip2_tone_q_dbm"):
            row.append(span([item[key] for item in sweep["level"]], "{:+.1f}"))
        row += [span([sweep["slope"][key]], "{:.3f}") for key in SLOPE_KEYS]
        for key in ("shift_i_uv", "shift_q_uv"):
            row.append(span([item[key] for item in sweep["offset"]], "{:.3g}"))
        rows.append(row)
    levels = [item["level_dbm"] for sweep in sweep_points.values() for item in sweep["level"]]
    offsets = [item["offset_mhz"] for sweep in sweep_points.values() for item in sweep["offset"]]
    lines += paragraph(
        f"The IIP2 columns span the blocker levels from {span(levels, '{:g}')} dBm at {sweep_data['source']['a2_offset_mhz']:g}",
        "MHz, read from the DC shift and from the IM2 of two tones. The slope is that of the DC shift",
        f"against the level (2 dB/dB for a square law), and the shift columns span the offsets from {span(offsets, '{:g}')}",
        "MHz at the mismatch bench's upper level.")
    lines += table(["Sample", "From the DC shift, I (dBm)", "Q (dBm)", "From two tones, I (dBm)", "Q (dBm)",
                    "Slope, I (dB/dB)", "Q (dB/dB)", "Shift across offsets, I (uV)", "Q (uV)"], rows)
    if sweep_data["passed"] and not sweep_data["failures"]:
        lines += paragraph("Every check of the sweeps held in that run.")
    else:
        lines += ["The sweeps' own checks failed in that run:", ""]
        lines += [f"* {failure}" for failure in sweep_data["failures"] or ["(the record names no failure)"]]
        lines += [""]
    lines += heading("IIP2 by mechanism", "~")

    def reading(item, channel):
        if not item[f"details_{channel}"]["resolved"]:
            return "not read", "not read"
        return f"{item[f'a2_{channel}']:.3g}", f"{item[f'iip2_{channel}_dbm']:+.1f}"

    rows = []
    for item in mechanism_data["mechanisms"]:
        (a2_i, dbm_i), (a2_q, dbm_q) = reading(item, "i"), reading(item, "q")
        rows.append([item["mechanism"], item["planted"], a2_i, a2_q, dbm_i, dbm_q])
    nominal, null = mechanism_data["nominal"], mechanism_data["null"]
    lines += [
        *paragraph(
            f"Single mismatches were planted one at a time in the nominal circuit, at {mechanism_data['corner']} and",
            f"{mechanism_data['vdd']:g} V with the blocker {mechanism_data['offset_mhz']:g} MHz above the LO, each at a",
            "step of either sign, and a2 is the odd part of the two readings scaled to one sigma of the kit's mismatch",
            f"of the device, from {run_name(mechanism_data)}. The same circuit without a planted mismatch read",
            f"{nominal['iip2_i_dbm']:+.1f} dBm (I) and {nominal['iip2_q_dbm']:+.1f} dBm (Q), and with a 10 uV offset",
            f"on op-amp 1 of I, far too small to matter, {null['iip2_i_dbm']:+.1f} and {null['iip2_q_dbm']:+.1f} dBm.",
            "So a single reading of the blocker bench resolves only about +50 dBm, and every figure below lies under",
            "that noise: each is the difference of large planted steps, and a channel whose odd part does not stand",
            "three times clear of the noise reads as not read."),
        *table(["Mechanism", "Planted", "a2, I (1/V)", "a2, Q (1/V)", "IIP2, I (dBm)", "IIP2, Q (dBm)"], rows),
    ]
    if mechanism_data["passed"] and not mechanism_data["failures"]:
        return lines + paragraph("Every check of those runs held.")
    lines += ["The runs' own checks failed:", ""]
    lines += [f"* {failure}" for failure in mechanism_data["failures"] or ["(the record names no failure)"]]
    return lines + [""]


def crossed_section(setup, data):
    header, rows = row_table(setup, data, None)
    return [
        *heading("Crossed corners"),
        *paragraph(
            "The locked corners pair slow transistors with low supply, cold and high passives, and fast ones",
            "with high supply, hot and low passives. The crossings that the operating ranges also allow run",
            "each block's shortest bench, and the whole receiver at two of them, outside CI:"),
        *corner_table(setup),
        *paragraph(f"Figures of {run_name(data)}, with the worst value of each row at each corner:"),
        *table(header, rows),
        *paragraph(
            "The -3 dB corner leaves the specification's window of 1.5 to 2.7 MHz at two of these crossings,",
            "fast transistors hot at 1.4 V with high passives and slow transistors cold with low passives,",
            "because the passive spread alone nearly fills that window. No centring holds both, and the item",
            "stands open in signoff/pending."),
        *paragraph(
            "With slow transistors cold and low passives, the common-mode loop of op-amp 1 falls below 45",
            "degrees of phase margin, and the start-up row fails there: op-amp 1's output common mode",
            "settles, but further from VCM than the 30 mV at which the start-up bench takes an op-amp for",
            "latched, so the bench reads its run length. Both stand open in signoff/pending."),
    ]


def layout_section(output):
    if not LAYOUT.is_file():
        raise DatasheetError(f"{LAYOUT}: no such figure (layout/plot_layout.py draws it)")
    return [
        *heading("Layout"),
        *paragraph(
            "The mixer core is drawn by a Magic script from the kit's device generators",
            "(layout/koumix_core.tcl, make core). The Q half is drawn first and the I half is its mirror",
            "image, each quad's switches are placed common-centroid about its centre, and the shunt",
            "capacitors are 22.3 um units in common-centroid arrays. The receiver's benches simulate the core",
            "as extracted from this layout, capacitance only, and the other blocks as schematics."),
        *figure_line(Path(os.path.relpath(LAYOUT, output.resolve())).as_posix(), "The drawn mixer core"),
    ]


def record_lines(records_folder, loaded):
    names = [("signoff_koumix.json", loaded["signoff"])]
    names += [(MISMATCH[corner], loaded[f"mc_{corner}"]) for corner in CORNERS]
    names += [(f"mc_ir100_{corner}.json", loaded[f"mc_ir100_{corner}"]) for corner in CORNERS]
    names += [("crossed.json", loaded["crossed"]), ("model_sweeps.json", loaded["sweeps"])]
    names.append(("iip2_mechanisms.json", loaded["mechanisms"]))
    header = [f".. generated by make datasheet (python3 -m koumix.datasheet) from the records in "
              f"{Path(records_folder).as_posix()}; do not edit"]
    header += [f"   {name}: {data['made_by']}, commit {data['commit']}" for name, data in names]
    return header + [""]


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def plot_gain(path, curves):
    figure, axes = plt.subplots(figsize=(6, 4))
    frequency = np.logspace(np.log10(0.2e6), np.log10(5e6), 200)
    for corner, (tones, gain_i, gain_q, response) in curves.items():
        colour = COLOURS[corner]
        axes.plot(frequency / 1e6, response(frequency), color=colour, linewidth=1, label=f"{corner} model")
        axes.plot(tones, gain_i, "o", color=colour, markersize=4, label=f"{corner} I")
        axes.plot(tones, gain_q, "x", color=colour, markersize=5, label=f"{corner} Q")
    axes.set_xscale("log")
    axes.set_xticks([0.2, 0.5, 1, 2, 5], ["0.2", "0.5", "1", "2", "5"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Offset from the LO (MHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, path)


def plot_noise(path, parts):
    figure, axes = plt.subplots(figsize=(6, 4))
    position = np.arange(len(NOISE_PARTS))
    width = 0.8 / len(parts)
    for index, (corner, values) in enumerate(parts.items()):
        axes.bar(position + (index - 1) * width, [values[name] for name, _ in NOISE_PARTS], width,
                 color=COLOURS[corner], label=corner)
    axes.set_xticks(position, [label for _, label in NOISE_PARTS], rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("Part of F - 1")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_histogram(path, values, bar, label):
    figure, axes = plt.subplots(figsize=(6, 4))
    every = np.concatenate(list(values.values()))
    edges = np.arange(2 * math.floor(min(every.min(), bar) / 2) - 2, every.max() + 4, 2.0)
    for corner, items in values.items():
        axes.hist(items, bins=edges, histtype="step", color=COLOURS[corner], label=f"{corner}, {len(items)} samples")
    axes.axvline(bar, color="black", linestyle="--", linewidth=1, label="bar")
    axes.set_xlabel(label)
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8)
    save(figure, path)


# the whole datasheet

def build(records_folder, output, config=CONFIG, crossed=CROSSED):
    """Write datasheet.rst and its plots into output; returns the rst's path."""
    output = Path(output)
    loaded = load_all(records_folder)
    setup = configuration(config)
    crossed_setup = configuration(crossed)
    mc = {corner: loaded[f"mc_{corner}"] for corner in CORNERS}
    ir100 = {corner: loaded[f"mc_ir100_{corner}"] for corner in CORNERS}
    plots = []
    lines = record_lines(records_folder, loaded)
    lines += design_section()
    lines += interface_section(setup)
    lines += results_section(setup, loaded["signoff"], loaded["mc_tt"])
    lines += gain_section(loaded["signoff"], plots)
    lines += model_section(loaded["signoff"])
    lines += noise_section(loaded["signoff"], mc, plots)
    lines += mismatch_section(setup, mc, ir100, plots)
    lines += image_budget_section(ir100)
    lines += iip2_budget_section(mc, loaded["sweeps"], loaded["sweep_points"], loaded["mechanisms"])
    lines += crossed_section(crossed_setup, loaded["crossed"])
    lines += layout_section(output)

    # everything is drawn aside first, so that a failure leaves the last datasheet and its plots as they were
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output) as scratch:
        for name, draw, *arguments in plots:
            draw(Path(scratch) / name, *arguments)
        (Path(scratch) / "datasheet.rst").write_text("\n".join(lines).rstrip() + "\n")
        for name in [*(item[0] for item in plots), "datasheet.rst"]:
            os.replace(Path(scratch) / name, output / name)
    return output / "datasheet.rst"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m koumix.datasheet")
    parser.add_argument("records", help="folder of the run records")
    parser.add_argument("output", help="folder for datasheet.rst and its plots")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--crossed", default=CROSSED)
    options = parser.parse_args(arguments)
    try:
        path = build(options.records, options.output, options.config, options.crossed)
    except (DatasheetError, records.RecordError, measure.MeasureError, OSError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{path}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
