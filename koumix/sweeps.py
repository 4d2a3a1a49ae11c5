"""Blocker sweeps of the compiled model at the parameters of recorded mismatch samples."""

import math
import resource
from pathlib import Path

import numpy as np

from koumix import iip2, measure, model, raw, records, spice

BENCH = "mc_iip2"
CORNER = "tt"
CHANNELS = ("i", "q")

# each blocker run reads two levels, and -35 and -29 dBm, the mismatch bench's own, share one run.
# -25 dBm is read twice and its first reading kept
LEVEL_RUNS = ((-45.0, -40.0), (-35.0, -29.0), (-30.0, -25.0), (-25.0, -20.0))
OFFSETS_HZ = (5e6, 10e6, 20e6, 30e6, 50e6)
OFFSET_LEVELS_DBM = iip2.LEVELS_DBM
TONES_HZ = (iip2.BEAT_HZ, iip2.BEAT_HZ + 1e6)
IM2_HZ = TONES_HZ[1] - TONES_HZ[0]
STEP_S = model.MAX_STEP_S

# a slope off by 0.02 dB/dB moves the IIP2 by 0.5 dB across the 25 dB of the sweep, half the
# agreement limit. An exact square law through the model's windows fits within 1e-7 dB/dB of 2
SLOPE_DB = 2.0
SLOPE_TOLERANCE_DB = 0.02
AGREEMENT_DB = 1.0
REJECTION_TOLERANCE_DB = 0.1
GAIN_TOLERANCE_DB = 0.01
# the IM2 tone of a square law is in phase or in antiphase with the biquad's response
IM2_PHASE_TOLERANCE_DEG = 5.0
ERRORS = (measure.MeasureError, spice.SpiceError, raw.RawError)

# record name, model parameter and its scale
RECORD_PARAMETERS = (
    ("model_gm_ms", "gm", 1e-3),
    ("model_eta", "eta", 1.0),
    ("model_rf_ohm", "rf", 1.0),
    ("model_f0_mhz", "f0", 1e6),
    ("model_q", "q", 1.0),
    ("model_q_gain_error_db", "gain_q", 1.0),
    ("model_q_phase_error_deg", "phase_q", 1.0),
    ("a2_i", "a2i", 1.0),
    ("a2_q", "a2q", 1.0),
)
RECORD_FIGURES = ("model_gain_i_db", "model_gain_q_db", "iip2_i_dbm", "iip2_q_dbm", "iip2_dbm", "iip2_raw_dbm")

GENERATOR = "python3 bench/model_sweeps.py"
SUPPLY_V = 1.4

MECHANISM = (
    "The model's a2 is a memoryless square law at each biquad's input, set to the value that the "
    "transistors of the sample showed with a CW blocker {offset:g} MHz above the LO at {low:g} and {high:g} dBm, "
    "at {corner} and {supply:g} V. The model holds no dependence on the blocker's offset. The transistors' a2 "
    "does: op-amp 1's input offset acts through the blocker residue at its virtual ground, which falls with "
    "op-amp 1's loop gain at the offset, and a switch's threshold through the swing of the RF port, which falls "
    "with the port's capacitance. So the offset sweep shows the model's assumption and not the transistors' "
    "behaviour."
).format(offset=iip2.BEAT_HZ / 1e6, low=iip2.LEVELS_DBM[0], high=iip2.LEVELS_DBM[1], corner=CORNER, supply=SUPPLY_V)


def prepare(folder):
    """The run folder, with an ngspice start-up file of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice runs on two threads unless its start-up file says otherwise, which costs these small
    # decks three times the CPU. It reads .spiceinit from the folder that model.run starts it in
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def level_list(runs=LEVEL_RUNS):
    return sorted({level for pair in runs for level in pair})


def figure(figures, name):
    if name not in figures:
        raise measure.MeasureError(f"the record has no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise measure.MeasureError(f"the record's {name} is {value!r}, not one number")
    if not math.isfinite(value):
        raise measure.MeasureError(f"the record's {name} is {value!r}, not finite")
    return float(value)


def sample_entry(number, figures):
    """The model parameters and the mismatch bench's own figures of one recorded sample."""
    try:
        parameters = {key: figure(figures, name) * scale for name, key, scale in RECORD_PARAMETERS}
        entry = {name: figure(figures, name) for name in RECORD_FIGURES}
    except measure.MeasureError as error:
        raise measure.MeasureError(f"sample {number}: {error}") from None
    return {"sample": number, **entry, "parameters": parameters}


def read_record(path):
    """The record's mc_iip2 samples at tt, each checked for every figure that the sweeps need."""
    data = records.load(path)
    found = records.samples(data, BENCH, CORNER)
    return data, {number: sample_entry(number, figures) for number, figures in found.items()}


def choose(samples):
    """role -> sample number: the median of the worse channel's IIP2 as read and the worst.

    The figure as read, not the reported one, because the bench reports a channel near its floor
    as the same lower bound. For an even count the median is the lower middle sample.
    """
    if not samples:
        raise measure.MeasureError("no samples to choose from")
    order = sorted(samples, key=lambda number: (samples[number]["iip2_raw_dbm"], number))
    return {"median": order[(len(order) - 1) // 2], "worst": order[0]}


def signed_im2(plot, window, reference):
    """Each output's tone at IM2_HZ over the window, signed against the reference phasor's phase."""
    found = {}
    for channel in CHANNELS:
        grid, value = measure.uniform(np.real(plot["time"]), np.real(plot[f"v(o{channel})"]), *window, STEP_S)
        tone = measure.phasor(grid, value, IM2_HZ)
        if abs(tone) == 0:
            raise measure.MeasureError(f"no IM2 tone at the {channel.upper()} output")
        angle = math.degrees(np.angle(tone / reference))
        if min(abs(angle), 180 - abs(angle)) > IM2_PHASE_TOLERANCE_DEG:
            raise measure.MeasureError(f"the {channel.upper()} output's IM2 tone lies {angle:.1f} deg from the "
                                       "biquad's phase, not in phase or antiphase")
        found[channel] = abs(tone) if abs(angle) < 90 else -abs(tone)
    return found


def beat(plot, window, frequency):
    """Amplitude of each output at the blocker's beat frequency over the window."""
    found = {}
    for channel in CHANNELS:
        grid, value = measure.uniform(np.real(plot["time"]), np.real(plot[f"v(o{channel})"]), *window, STEP_S)
        found[channel] = abs(measure.phasor(grid, value, frequency))
    return found


def level_point(level_dbm, shifts, im2, gains, tone_gains):
    """One level of the sweep: DC shifts and IM2 in uV, and the IIP2 that each gives."""
    amplitude = iip2.emf_amplitude(level_dbm)
    point = {"level_dbm": level_dbm}
    for channel in CHANNELS:
        point[f"shift_{channel}_uv"] = shifts[channel] * 1e6
    for channel in CHANNELS:
        point[f"iip2_shift_{channel}_dbm"] = iip2.iip2_dbm(gains[channel], 2 * shifts[channel] / amplitude**2)
    for channel in CHANNELS:
        point[f"im2_{channel}_uv"] = im2[channel] * 1e6
    for channel in CHANNELS:
        point[f"iip2_tone_{channel}_dbm"] = iip2.iip2_dbm(tone_gains[channel], im2[channel] / amplitude**2)
    return point


def offset_point(offset_hz, shifts, beats, gains, amplitude, ac):
    """One offset of the sweep: DC shifts in uV and the biquad's rejection of the blocker in dB."""
    point = {"offset_mhz": offset_hz / 1e6}
    for channel in CHANNELS:
        point[f"shift_{channel}_uv"] = shifts[channel] * 1e6
    for channel in CHANNELS:
        point[f"rejection_{channel}_db"] = measure.gain_db(beats[channel], gains[channel] * amplitude)
    for channel in CHANNELS:
        point[f"ac_rejection_{channel}_db"] = measure.gain_db(ac[channel], gains[channel])
    # the weaker rejection of the two channels
    point["rejection_db"] = max(point["rejection_i_db"], point["rejection_q_db"])
    return point


def slope(levels_dbm, shifts):
    """Slope in dB/dB of 20 log |shift| against the level, by least squares over the sweep."""
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if levels_dbm.size < 2 or levels_dbm.size != shifts.size:
        raise measure.MeasureError("a slope needs two levels or more, each with its shift")
    if not np.all(np.isfinite(shifts)) or np.any(shifts == 0):
        raise measure.MeasureError("a shift is zero or not finite")
    if not (np.all(shifts > 0) or np.all(shifts < 0)):
        raise measure.MeasureError("the shifts change sign across the sweep")
    return float(np.polyfit(levels_dbm, 20 * np.log10(np.abs(shifts)), 1)[0])


def slope_failures(where, slopes):
    return [f"{where}, channel {channel.upper()}: the DC shift grows {value:.4f} dB/dB, not "
            f"{SLOPE_DB:g} +/- {SLOPE_TOLERANCE_DB:g}"
            for channel, value in slopes.items() if not abs(value - SLOPE_DB) <= SLOPE_TOLERANCE_DB]


def agreement_failures(where, points):
    """Levels where the DC-shift IIP2 and the two-tone IIP2 differ by more than AGREEMENT_DB, or the signs differ."""
    found = []
    for point in points:
        for channel in CHANNELS:
            place = f"{where}, channel {channel.upper()}, {point['level_dbm']:g} dBm"
            difference = point[f"iip2_shift_{channel}_dbm"] - point[f"iip2_tone_{channel}_dbm"]
            if not abs(difference) <= AGREEMENT_DB:
                found.append(f"{place}: the DC-shift IIP2 and the two-tone IIP2 differ by {difference:+.3f} dB")
            if point[f"shift_{channel}_uv"] * point[f"im2_{channel}_uv"] < 0:
                found.append(f"{place}: the DC shift and the IM2 tone have opposite signs")
    return found


def rejection_failures(where, points):
    found = []
    for point in points:
        for channel in CHANNELS:
            difference = point[f"rejection_{channel}_db"] - point[f"ac_rejection_{channel}_db"]
            if not abs(difference) <= REJECTION_TOLERANCE_DB:
                found.append(f"{where}, channel {channel.upper()}, {point['offset_mhz']:g} MHz: the transient's "
                             f"rejection lies {difference:+.3f} dB from the AC response's")
    return found


def gain_failures(where, entry, gains):
    """The record's model gains against the model's DC gain at the record's parameters."""
    found = []
    for channel in CHANNELS:
        difference = 20 * math.log10(gains[channel]) - entry[f"model_gain_{channel}_db"]
        if not abs(difference) <= GAIN_TOLERANCE_DB:
            found.append(f"{where}, channel {channel.upper()}: the model's DC gain lies {difference:+.4f} dB "
                         "from the record's")
    return found


def two_tone(folder, parameters, level_dbm):
    """Transient of the model under two equal tones TONES_HZ above the LO, ramped up together, and its window."""
    settled = model.SETTLED
    window = 1 / IM2_HZ
    start = settled["ramp"] + settled["settle"]
    stop = start + window
    amplitude = iip2.emf_amplitude(level_dbm)
    # a second step past the end of the run leaves the level at its first value
    ramp = model.BLOCKER.format(rise1=0.0, rise2=2 * stop, ramp=settled["ramp"], level1=amplitude, level2=amplitude)
    first, second = (f"2 * pi * {tone:.9e} * time" for tone in TONES_HZ)
    sources = [*ramp.splitlines(),
               f"bi ei 0 v = level(time) * (cos({first}) + cos({second}))",
               f"bq eq 0 v = level(time) * (sin({first}) + sin({second}))"]
    analysis = f"tran {model.MAX_STEP_S:.3e} {stop:.9e} 0 {model.MAX_STEP_S:.3e}"
    (plot,) = model.run(folder, "sweep_tone", parameters, sources, [analysis])
    return plot, (start, stop)


def blocker_run(folder, parameters, offset_hz, levels_dbm):
    """Each channel's DC shift at both levels, and its beat amplitude at the second level."""
    plot, timing = model.blocker_plot(folder, parameters, offset_hz, levels_dbm, name="sweep_blocker")
    shifts = {channel: iip2.shifts(np.real(plot["time"]), np.real(plot[f"v(o{channel})"]), timing)
              for channel in CHANNELS}
    return shifts, beat(plot, timing.windows[2], offset_hz)


def level_sweep(folder, parameters, gains, runs=LEVEL_RUNS):
    """Every level of the blocker runs at iip2.BEAT_HZ above the LO, and the two-tone IM2 at the same levels."""
    shifts = {}
    for pair in runs:
        found, _ = blocker_run(folder, parameters, iip2.BEAT_HZ, pair)
        for index, level in enumerate(pair):
            shifts.setdefault(level, {channel: found[channel][index] for channel in CHANNELS})
    reference_i, reference_q = model.phasors(folder, parameters, IM2_HZ, "sweep_ac")
    tone_gains = {"i": abs(reference_i), "q": abs(reference_q)}
    points = []
    for level in level_list(runs):
        plot, window = two_tone(folder, parameters, level)
        im2 = signed_im2(plot, window, reference_i)
        points.append(level_point(level, shifts[level], im2, gains, tone_gains))
    return points


def offset_sweep(folder, parameters, gains, offsets=OFFSETS_HZ):
    amplitude = iip2.emf_amplitude(OFFSET_LEVELS_DBM[1])
    points = []
    for offset in offsets:
        shifts, beats = blocker_run(folder, parameters, offset, OFFSET_LEVELS_DBM)
        response_i, response_q = model.phasors(folder, parameters, offset, "sweep_ac")
        second = {channel: shifts[channel][1] for channel in CHANNELS}
        response = {"i": abs(response_i), "q": abs(response_q)}
        points.append(offset_point(offset, second, beats, gains, amplitude, response))
    return points


def sweep_sample(folder, where, entry):
    """Both sweeps of one sample: its DC gains, level points, slopes, offset points and failures."""
    parameters = entry["parameters"]
    result = {"gain_db": {}, "level": [], "slope": {}, "offset": [], "failures": []}
    try:
        gains = model.dc_gain(folder, parameters)
    except ERRORS as error:
        result["failures"].append(f"{where}, DC gain: {error}")
        return result
    result["gain_db"] = {channel: 20 * math.log10(gains[channel]) for channel in CHANNELS}
    result["failures"] += gain_failures(where, entry, gains)

    try:
        result["level"] = level_sweep(folder, parameters, gains)
        levels = [point["level_dbm"] for point in result["level"]]
        for channel in CHANNELS:
            result["slope"][channel] = slope(levels, [point[f"shift_{channel}_uv"] for point in result["level"]])
        result["failures"] += slope_failures(where, result["slope"])
        result["failures"] += agreement_failures(where, result["level"])
    except ERRORS as error:
        result["failures"].append(f"{where}, level sweep: {error}")

    try:
        result["offset"] = offset_sweep(folder, parameters, gains)
        result["failures"] += rejection_failures(where, result["offset"])
    except ERRORS as error:
        result["failures"].append(f"{where}, offset sweep: {error}")
    return result


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def clean(value):
    """The record's value with every number that is not finite written as null, which JSON can hold."""
    if isinstance(value, dict):
        return {key: clean(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [clean(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def assemble(source, data, samples, roles, results, commit, cpu_s, made_by):
    """The sweeps' record: its samples in role order, and each sample's figures and points under its number."""
    numbers = list(dict.fromkeys(roles.values()))
    failures = [failure for number in numbers for failure in results[number]["failures"]]
    found = {
        "made_by": made_by,
        "generator": GENERATOR,
        "commit": commit,
        "source": {"record": str(source), "made_by": data["made_by"], "commit": data["commit"], "bench": BENCH,
                   "corner": CORNER, "supply_v": SUPPLY_V, "sample_count": len(samples),
                   "a2_offset_mhz": iip2.BEAT_HZ / 1e6, "a2_levels_dbm": list(iip2.LEVELS_DBM)},
        "mechanism": MECHANISM,
        "limits": {"slope_db_per_db": SLOPE_DB, "slope_tolerance_db_per_db": SLOPE_TOLERANCE_DB,
                   "agreement_db": AGREEMENT_DB, "rejection_tolerance_db": REJECTION_TOLERANCE_DB,
                   "gain_tolerance_db": GAIN_TOLERANCE_DB},
        "samples": numbers,
        "roles": dict(roles),
        "sample_figures": {}, "level": {}, "slope": {}, "offset": {},
        "passed": not failures,
        "failures": failures,
        "cpu_s": round(cpu_s, 1),
    }
    for number in numbers:
        result = results[number]
        key = str(number)
        found["sample_figures"][key] = {
            "roles": [role for role, chosen in roles.items() if chosen == number],
            **{name: value for name, value in samples[number].items() if name not in ("sample", "parameters")},
            **{f"gain_{channel}_db": value for channel, value in result["gain_db"].items()},
            "parameters": samples[number]["parameters"],
        }
        found["level"][key] = result["level"]
        found["slope"][key] = {f"slope_{channel}_db_per_db": value for channel, value in result["slope"].items()}
        found["offset"][key] = result["offset"]
    return clean(found)


def table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def groups(record):
    """(heading, key) for each sample of the record, the heading naming its roles."""
    found = []
    for number in record["samples"]:
        roles = record["sample_figures"][str(number)]["roles"]
        found.append((f"{' and the '.join(roles).capitalize()} (sample {number})", str(number)))
    return found


SAMPLE_ROWS = (
    ("IIP2 of the worse channel, mismatch record (dBm)", "iip2_dbm", 2),
    ("IIP2 of the worse channel as read, mismatch record (dBm)", "iip2_raw_dbm", 2),
    ("IIP2 I, mismatch record (dBm)", "iip2_i_dbm", 2),
    ("IIP2 Q, mismatch record (dBm)", "iip2_q_dbm", 2),
    ("Model DC gain I, this run (dB)", "gain_i_db", 4),
    ("Model DC gain Q, this run (dB)", "gain_q_db", 4),
)
PARAMETER_ROWS = (
    ("g_m per side (mS)", "gm", 1e3, 4),
    ("eta", "eta", 1, 4),
    ("R_F (ohm)", "rf", 1, 2),
    ("f0 (MHz)", "f0", 1e-6, 4),
    ("Q", "q", 1, 4),
    ("Q gain error (dB)", "gain_q", 1, 4),
    ("Q phase error (deg)", "phase_q", 1, 4),
    ("a2 I (1/V)", "a2i", 1, 4),
    ("a2 Q (1/V)", "a2q", 1, 4),
)
LEVEL_COLUMNS = (
    ("Level (dBm)", "level_dbm", 0),
    ("Shift I (uV)", "shift_i_uv", 3),
    ("Shift Q (uV)", "shift_q_uv", 3),
    ("IIP2 from shift I (dBm)", "iip2_shift_i_dbm", 2),
    ("IIP2 from shift Q (dBm)", "iip2_shift_q_dbm", 2),
    ("IM2 I (uV)", "im2_i_uv", 3),
    ("IM2 Q (uV)", "im2_q_uv", 3),
    ("IIP2 two-tone I (dBm)", "iip2_tone_i_dbm", 2),
    ("IIP2 two-tone Q (dBm)", "iip2_tone_q_dbm", 2),
)
OFFSET_COLUMNS = (
    ("Offset (MHz)", "offset_mhz", 0),
    ("Shift I (uV)", "shift_i_uv", 3),
    ("Shift Q (uV)", "shift_q_uv", 3),
    ("Rejection I (dB)", "rejection_i_db", 3),
    ("Rejection Q (dB)", "rejection_q_db", 3),
    ("AC response I (dB)", "ac_rejection_i_db", 3),
    ("AC response Q (dB)", "ac_rejection_q_db", 3),
)


def page(record):
    """The generated reference page of the sweeps' record."""
    source = record["source"]
    limits = record["limits"]
    chosen = groups(record)
    names = " and the ".join(heading.lower() for heading, _ in chosen)
    title = "Model blocker sweeps"
    lines = [
        f".. generated by {GENERATOR} ({record['made_by']}) from {source['record']}; do not edit",
        "",
        title,
        "=" * len(title),
        "",
        f"`{record['made_by']}` on commit {record['commit']} ran the compiled baseband model at the typical corner "
        f"with the parameters of two samples of the mismatch record ({source['bench']} at {source['corner']} and "
        f"{source['supply_v']:g} V, {source['sample_count']} samples, commit {source['commit']}): the {names}. "
        "The median and the worst are taken on the IIP2 of each sample's worse channel as read, before the bench's "
        "lower bound near its floor, and for an even count the "
        f"median is the lower middle sample. Its ngspice runs took {record['cpu_s']:.0f} CPU seconds.",
        "",
        record["mechanism"],
        "",
        "Samples",
        "-------",
        "",
    ]
    figures = record["sample_figures"]
    rows = [[label, *(number(figures[sample].get(key), digits) for _, sample in chosen)]
            for label, key, digits in SAMPLE_ROWS]
    rows += [[label, *(number(figures[sample]["parameters"][key] * scale, digits) for _, sample in chosen)]
             for label, key, scale, digits in PARAMETER_ROWS]
    lines += table(["Figure", *(heading for heading, _ in chosen)], rows)

    heading = "DC shift and two-tone IM2 against blocker level"
    lines += [
        heading,
        "-" * len(heading),
        "",
        f"The blocker sits {source['a2_offset_mhz']:g} MHz above the LO. The two tones sit {TONES_HZ[0] / 1e6:g} and "
        f"{TONES_HZ[1] / 1e6:g} MHz above the LO, each at the level given, and their IM2 is read at "
        f"{IM2_HZ / 1e6:g} MHz from the outputs over whole periods. The IM2 column is the output amplitude, signed "
        "against the biquad's phase, and its IIP2 refers it to the input with the model's gain at "
        f"{IM2_HZ / 1e6:g} MHz. The IIP2 from the DC shift uses the model's DC gain. The DC shift must grow "
        f"{limits['slope_db_per_db']:g} +/- {limits['slope_tolerance_db_per_db']:g} dB per dB of level over the "
        f"sweep, and the two IIP2 figures must agree within {limits['agreement_db']:g} dB at every level.",
        "",
    ]
    for label, sample in chosen:
        lines += [f"{label}:", ""]
        lines += table([name for name, _, _ in LEVEL_COLUMNS],
                       [[number(point.get(key), digits) for _, key, digits in LEVEL_COLUMNS]
                        for point in record["level"][sample]])
    lines += table(["Sample", "Slope I (dB/dB)", "Slope Q (dB/dB)"],
                   [[label, *(number(record["slope"][sample].get(f"slope_{channel}_db_per_db"), 4)
                              for channel in CHANNELS)] for label, sample in chosen])

    heading = "DC shift against blocker offset"
    lines += [
        heading,
        "-" * len(heading),
        "",
        f"The blocker steps to {OFFSET_LEVELS_DBM[0]:g} and then {OFFSET_LEVELS_DBM[1]:g} dBm at each offset, and the "
        f"shifts are those at {OFFSET_LEVELS_DBM[1]:g} dBm. The rejection is the beat's amplitude at each output over "
        "the channel's DC gain times the blocker's EMF amplitude, read from the transient. It must lie within "
        f"{limits['rejection_tolerance_db']:g} dB of the model's AC response |H(f)| / |H(0)|. The DC shift stays "
        "where it is at every offset because the model's a2 holds no offset dependence.",
        "",
    ]
    for label, sample in chosen:
        lines += [f"{label}:", ""]
        lines += table([name for name, _, _ in OFFSET_COLUMNS],
                       [[number(point.get(key), digits) for _, key, digits in OFFSET_COLUMNS]
                        for point in record["offset"][sample]])

    heading = "Failures"
    lines += [heading, "-" * len(heading), ""]
    if record["failures"]:
        lines += [f"- {failure}" for failure in record["failures"]]
    else:
        lines.append("Every check of the run held.")
    return "\n".join(lines) + "\n"
