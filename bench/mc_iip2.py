"""Uncalibrated IIP2 of one sample from the DC shift under a CW blocker 20 MHz above the LO."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import iip2, measure, raw, spice  # noqa: E402

CELLS = ["koumix_biquad", "koumix"]

SCHEDULE = iip2.SCHEDULE

# with the default trtol of 7 the window means wander by 10 to 20 uV with the time-step pattern and
# the floor reads about +52 dBm on the schematic; trtol = 1 reads +70 dBm or more for about a third
# more CPU. klu reads the same window means as the default sparse solver within 0.3 uV for a
# third less CPU
OPTIONS = ".option reltol=1e-3 trtol=1 klu"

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


def block_gain(folder, name, lines=()):
    text = spice.run(deck(name, "mc_iip2_gain.sp", folder, lines), folder)
    values = spice.printed(text, ["rf_ohm", "gm_ms", "gm_emf_ms"])
    return values, iip2.conversion_gain(values["gm_emf_ms"] * 1e-3, values["rf_ohm"])


def blocker_run(folder):
    level1, level2 = (iip2.emf_amplitude(level) for level in iip2.LEVELS_DBM)
    rise1, rise2 = SCHEDULE.rises
    lines = [
        f".param fblock={iip2.BLOCKER_HZ:.6e} level1={level1:.6e} level2={level2:.6e}",
        f".param rise1={rise1:.6e} rise2={rise2:.6e} ramp={SCHEDULE.ramp:.6e}",
        OPTIONS,
        ".save " + " ".join(SAVED),
        f".tran 20p {SCHEDULE.stop:.6e}",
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
        # the model's gain is the corner's, so the gain run turns mismatch off; the sample's own is printed beside it
        gain_values, gain = block_gain(folder, "gain", [".param MC_MM_SWITCH=0"])
        _, sample_gain = block_gain(folder, "gain_sample")
        gain_cpu = cpu_seconds()
        plot = blocker_run(folder)
        blocker_cpu = cpu_seconds() - gain_cpu
        readings = iip2.read_run(plot, SCHEDULE, gain, iip2.FLOOR_DBM)
        swing = port_swing(plot)
    except (RuntimeError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: mc_iip2 bench: {error}")
        return 1

    print(f"rf_ohm = {gain_values['rf_ohm']:.2f}")
    print(f"gm_ms = {gain_values['gm_ms']:.4f}")
    print(f"gm_emf_ms = {gain_values['gm_emf_ms']:.4f}")
    print(f"gain_db = {20 * math.log10(gain):.4f}")
    print(f"gain_sample_db = {20 * math.log10(sample_gain):.4f}")
    for channel, reading in readings.items():
        print(f"shift_{channel}_m35_uv = {reading.shifts[0] * 1e6:.3f}")
        print(f"shift_{channel}_m29_uv = {reading.shifts[1] * 1e6:.3f}")
        print(f"slope_{channel}_db = {reading.slope_db:.3f}")
        print(f"iip2_{channel}_raw_dbm = {reading.raw_dbm:.3f}")
        print(f"iip2_{channel}_dbm = {reading.dbm:.3f}")
        if reading.bounded:
            print(f"note: channel {channel} reads within {iip2.FLOOR_MARGIN_DB:g} dB of the {iip2.FLOOR_DBM:g} dBm floor, "
                  f"so {reading.dbm:g} dBm is a lower bound")
        elif not reading.slope_ok:
            print(f"note: channel {channel} shift grows {reading.slope_db:.2f} dB, not {iip2.SLOPE_DB:g} +/- "
                  f"{iip2.SLOPE_TOLERANCE_DB:g} dB, so it fails every bar")
    worse = iip2.worse(readings)
    print(f"iip2_dbm = {readings[worse].dbm:.3f}")
    print(f"iip2_raw_dbm = {min(reading.raw_dbm for reading in readings.values()):.3f}")
    for name, value in swing.items():
        print(f"{name} = {value:.3f}")
    print(f"iip2_ok = {int(all(reading.meets(bar_dbm) for reading in readings.values()))}")
    print(f"iip2_stretch_ok = {int(all(reading.meets(stretch_dbm) for reading in readings.values()))}")
    if any(reading.bounded and not reading.meets(stretch_dbm) for reading in readings.values()):
        print(f"note: iip2_stretch_ok is 0 because the {iip2.FLOOR_DBM:g} dBm floor can't resolve the {stretch_dbm:g} dBm bar")
    print(f"cpu_gain_s = {gain_cpu:.1f}")
    print(f"cpu_blocker_s = {blocker_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
