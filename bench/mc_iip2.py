"""Uncalibrated IIP2 of one sample from the DC shift under a CW blocker 20 MHz above the LO."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import blocks, iip2, measure, model, raw, spice  # noqa: E402

CELLS = ["koumix_biquad", "koumix"]

SCHEDULE = iip2.SCHEDULE

# with the default trtol of 7 the window means wander by 10 to 20 uV with the time-step pattern and
# the floor reads about +52 dBm on the schematic; trtol = 1 reads +70 dBm or more for about a third
# more CPU. klu reads the same window means as the default sparse solver within 0.3 uV for a
# third less CPU
OPTIONS = ".option reltol=1e-3 trtol=1 klu"
# the steps sit at their 20 ps cap most of the run, and that cap left a DC error of 13 uV without
# mismatch and of 40 uV at -29 dBm in a failing sample. a 10 ps cap reads within 1 uV of runs whose
# steps are all set by the truncation error, for 1.6 times the CPU. reltol = 2e-4 or 5e-4 leaves
# the steps to the truncation error and the window means wander by 5 to 13 uV
STEP = "10p"

# the model's parameters are the corner's, so its block runs turn mismatch off; the sample's own a2
# comes from its blocker run, and its own transconductor gain is printed beside the corner's
MISMATCH_OFF = ".param MC_MM_SWITCH=0"

SAVED = ["v(outip)", "v(outin)", "v(outqp)", "v(outqn)", "v(xrx.rfip)", "v(xrx.rfin)"]


def deck(name, body, folder, lines=()):
    return spice.deck(name, folder, CELLS, ROOT / "bench" / body, lines)


def bar(name):
    text = os.environ.get(name)
    if text is None:
        raise RuntimeError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value


def model_parameters(folder):
    """The corner's model parameters from the block runs with mismatch off, as the model bench takes them."""
    transconductor = blocks.gain(folder, "gain", [MISMATCH_OFF])
    share = blocks.eta(folder, transconductor["gm_emf_s"], [MISMATCH_OFF])
    fit = blocks.biquad(folder, [MISMATCH_OFF])
    return transconductor, blocks.parameters(transconductor, share, fit)


def blocker_run(folder):
    level1, level2 = (iip2.emf_amplitude(level) for level in iip2.LEVELS_DBM)
    rise1, rise2 = SCHEDULE.rises
    lines = [
        f".param fblock={iip2.BLOCKER_HZ:.6e} level1={level1:.6e} level2={level2:.6e}",
        f".param rise1={rise1:.6e} rise2={rise2:.6e} ramp={SCHEDULE.ramp:.6e}",
        OPTIONS,
        ".save " + " ".join(SAVED),
        f".tran {STEP} {SCHEDULE.stop:.6e} 0 {STEP}",
        ".control", "run", "write blocker.raw", ".endc",
    ]
    spice.run(deck("blocker", "mc_iip2_blocker.sp", folder, lines), folder)
    return raw.last(folder / "blocker.raw", "transient")


def port_swing(plot):
    """Peak-to-peak RF port voltage, differential and each side, without blocker and in the -29 dBm window."""
    time = plot["time"]
    found = {}
    for label, (start, stop) in (("quiet", SCHEDULE.windows[0]), ("blocker", SCHEDULE.windows[2])):
        inside = (time >= start) & (time < stop)
        positive, negative = plot["v(xrx.rfip)"][inside], plot["v(xrx.rfin)"][inside]
        found[f"rf_port_pp_{label}_mv"] = float(np.ptp(positive - negative)) * 1e3
        found[f"rfip_pp_{label}_mv"] = float(np.ptp(positive)) * 1e3
        found[f"rfin_pp_{label}_mv"] = float(np.ptp(negative)) * 1e3
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        bar_dbm = bar("SIGNOFF_IIP2_BAR_DBM")
        stretch_dbm = bar("SIGNOFF_IIP2_STRETCH_DBM")
        transconductor, parameters = model_parameters(folder)
        sample_gain = blocks.gain(folder, "gain_sample")
        gain_cpu = cpu_seconds()
        plot = blocker_run(folder)
        blocker_cpu = cpu_seconds() - gain_cpu
        swing = port_swing(plot)

        found = {channel: iip2.shifts_and_drifts(plot["time"], plot[f"v(out{channel}p)"] - plot[f"v(out{channel}n)"], SCHEDULE)
                 for channel in ("i", "q")}
        shifts = {channel: pair for channel, (pair, _) in found.items()}
        drifts = {channel: moved for channel, (_, moved) in found.items()}
        second = iip2.coefficients(shifts)
        parameters.update(a2i=second["i"], a2q=second["q"])
        gains = model.dc_gain(folder, parameters)
        modelled = model.blocker_shifts(folder, parameters)
        transistors, readings = {}, {}
        for channel in ("i", "q"):
            transistors[channel] = iip2.read_channel(*shifts[channel], gains[channel], iip2.FLOOR_DBM, drifts[channel])
            through = iip2.read_channel(*modelled[channel], gains[channel], iip2.FLOOR_DBM)
            readings[channel] = iip2.through_model(transistors[channel], through)
        singles = {(channel, level): iip2.single_level_dbm(shift, gains[channel], level)
                   for channel in ("i", "q") for level, shift in zip(iip2.LEVELS_DBM, shifts[channel])}
    except (RuntimeError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: mc_iip2 bench: {error}")
        return 1

    print(f"rf_ohm = {transconductor['rf_ohm']:.2f}")
    print(f"gm_ms = {transconductor['gm_s'] * 1e3:.4f}")
    print(f"gm_emf_ms = {transconductor['gm_emf_s'] * 1e3:.4f}")
    print(f"gm_emf_sample_ms = {sample_gain['gm_emf_s'] * 1e3:.4f}")
    print(f"model_gm_ms = {parameters['gm'] * 1e3:.4f}")
    print(f"model_eta = {parameters['eta']:.4f}")
    print(f"model_rf_ohm = {parameters['rf']:.2f}")
    print(f"model_f0_mhz = {parameters['f0'] / 1e6:.4f}")
    print(f"model_q = {parameters['q']:.4f}")
    print(f"model_q_gain_error_db = {parameters['gain_q']:.4f}")
    print(f"model_q_phase_error_deg = {parameters['phase_q']:.4f}")
    print(f"model_gain_i_db = {20 * math.log10(gains['i']):.4f}")
    print(f"model_gain_q_db = {20 * math.log10(gains['q']):.4f}")
    print(f"gain_db = {20 * math.log10(gains['i']):.4f}")
    print(f"drift_limit_uv = {iip2.drift_limit(gains['i'], bar_dbm) * 1e6:.3f}")
    for channel, reading in readings.items():
        print(f"shift_{channel}_m35_uv = {reading.shifts[0] * 1e6:.3f}")
        print(f"shift_{channel}_m29_uv = {reading.shifts[1] * 1e6:.3f}")
        for window, drift in zip(("reference", "m35", "m29"), reading.drifts):
            print(f"drift_{channel}_{window}_uv = {drift * 1e6:.3f}")
        print(f"settled_{channel} = {int(reading.settled(bar_dbm))}")
        print(f"slope_{channel}_db = {reading.slope_db:.3f}")
        print(f"a2_{channel} = {second[channel]:.6e}")
        print(f"model_shift_{channel}_m35_uv = {modelled[channel][0] * 1e6:.3f}")
        print(f"model_shift_{channel}_m29_uv = {modelled[channel][1] * 1e6:.3f}")
        print(f"iip2_{channel}_transistor_dbm = {transistors[channel].raw_dbm:.3f}")
        for level in iip2.LEVELS_DBM:
            print(f"iip2_{channel}_m{-level:g}_alone_dbm = {singles[channel, level]:.3f}")
        print(f"iip2_{channel}_raw_dbm = {reading.raw_dbm:.3f}")
        print(f"iip2_{channel}_dbm = {reading.dbm:.3f}")
        if not reading.settled(bar_dbm):
            print(f"note: channel {channel} has not settled: a window's dc part moves by more than "
                  f"{iip2.drift_limit(reading.gain, bar_dbm) * 1e6:.2f} uV, so it fails every bar")
        elif abs(reading.raw_dbm - bar_dbm) <= iip2.SLOPE_SPAN_DB and not reading.slope_ok:
            print(f"note: channel {channel} reads within {iip2.SLOPE_SPAN_DB:g} dB of the bar and its shift grows "
                  f"{reading.slope_db:.2f} dB, not {iip2.SLOPE_DB:g} +/- {iip2.SLOPE_TOLERANCE_DB:g} dB, so it fails the bar")
        if reading.bounded:
            print(f"note: channel {channel} reads within {iip2.FLOOR_MARGIN_DB:g} dB of the {iip2.FLOOR_DBM:g} dBm floor, "
                  f"so {reading.dbm:g} dBm is a lower bound")
    worse = iip2.worse(readings)
    print(f"iip2_dbm = {readings[worse].dbm:.3f}")
    print(f"iip2_raw_dbm = {min(reading.raw_dbm for reading in readings.values()):.3f}")
    print(f"iip2_floor_dbm = {min(singles.values()):.3f}")
    for name, value in swing.items():
        print(f"{name} = {value:.3f}")
    print(f"iip2_ok = {int(all(reading.meets(bar_dbm) for reading in readings.values()))}")
    print(f"iip2_stretch_ok = {int(all(reading.meets(stretch_dbm) for reading in readings.values()))}")
    if any(reading.bounded and reading.dbm < stretch_dbm + iip2.BOUND_CLEARANCE_DB for reading in readings.values()):
        print(f"note: the {iip2.FLOOR_DBM:g} dBm floor can't resolve the {stretch_dbm:g} dBm stretch bar, "
              f"so a bounded channel fails it")
    print(f"cpu_gain_s = {gain_cpu:.1f}")
    print(f"cpu_blocker_s = {blocker_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
