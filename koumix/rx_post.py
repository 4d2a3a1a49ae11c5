"""Figures of the whole-receiver transient, printed as 'name = number' lines."""

import os
import sys
from pathlib import Path

import numpy as np

from koumix import measure, raw

LO_HZ = 400e6
TONES_HZ = [500e3 * step for step in range(1, 7)]
SPOT_HZ = 1e6
WINDOW_S = (1e-6, 3e-6)
RF_STEP_S = 5e-12
BASEBAND_STEP_S = 100e-12


def tone_gain_db(plot, channel, offset_hz, window):
    """Conversion gain of one channel for a single tone offset_hz above the LO, over the window."""
    rf_hz = LO_HZ + offset_hz
    reference = measure.pair_phasors(plot, "v(rfp)", "v(rfn)", window, RF_STEP_S, [rf_hz])[rf_hz]
    output = measure.pair_phasors(plot, f"v(out{channel}p)", f"v(out{channel}n)", window, BASEBAND_STEP_S, [offset_hz])
    return measure.gain_db(output[offset_hz], reference)


def figures(plot):
    """Every figure of the run, from one transient plot."""
    rf = measure.pair_phasors(plot, "v(rfp)", "v(rfn)", WINDOW_S, RF_STEP_S, [LO_HZ + tone for tone in TONES_HZ])
    reference = {tone: rf[LO_HZ + tone] for tone in TONES_HZ}
    channels = {
        channel: measure.pair_phasors(plot, f"v(out{channel}p)", f"v(out{channel}n)", WINDOW_S, BASEBAND_STEP_S, TONES_HZ)
        for channel in ("i", "q")
    }

    found = {}
    for channel, tones in channels.items():
        found[f"cg_db_{channel}"] = measure.gain_db(tones[SPOT_HZ], reference[SPOT_HZ])
        for tone in TONES_HZ:
            found[f"tone_gain_{channel}_db_{tone / 1e3:.0f}k"] = measure.gain_db(tones[tone], reference[tone])
        magnitude = [abs(tones[tone]) / abs(reference[tone]) for tone in TONES_HZ]
        _, corner, quality = measure.biquad_fit(TONES_HZ, magnitude)
        found[f"f3db_mhz_{channel}"] = measure.corner_frequency(corner, quality) / 1e6
        found[f"q_{channel}"] = quality
    found["iq_phase_deg"] = measure.quadrature_phase_deg(channels["i"][SPOT_HZ], channels["q"][SPOT_HZ])
    found["ir_db"] = measure.image_rejection_db(channels["i"][SPOT_HZ], channels["q"][SPOT_HZ])

    time = plot["time"]
    start, stop = WINDOW_S
    inside = (time >= start) & (time <= stop)
    found["idd_ma"] = -average(time[inside], plot["i(vsupply)"][inside]) * 1e3
    for block in ("tca", "div", "core", "bb", "bias"):
        found[f"idd_{block}_ma"] = average(time[inside], plot[f"i(@r.xrx.rsupply_{block}[i])"][inside]) * 1e3
    return found


def average(time, value):
    return np.trapezoid(value, time) / (time[-1] - time[0])


def report(found):
    """The lines that signoff reads: cg_db and f3db_mhz once for each channel."""
    lines = []
    for channel in ("i", "q"):
        lines.append(f"cg_db = {found[f'cg_db_{channel}']:.4f}")
        lines.append(f"f3db_mhz = {found[f'f3db_mhz_{channel}']:.4f}")
    for name, value in found.items():
        if not name.startswith(("cg_db_", "f3db_mhz_", "tone_gain_")):
            lines.append(f"{name} = {value:.4f}")
    # one line a tone, in the order of tone_mhz
    for tone in TONES_HZ:
        lines.append(f"tone_mhz = {tone / 1e6:.4f}")
    for channel in ("i", "q"):
        lines += [f"tone_gain_{channel}_db = {found[f'tone_gain_{channel}_db_{tone / 1e3:.0f}k']:.4f}" for tone in TONES_HZ]
    for channel in ("i", "q"):
        lines.append(f"cg_db_{channel} = {found[f'cg_db_{channel}']:.4f}")
        lines.append(f"f3db_mhz_{channel} = {found[f'f3db_mhz_{channel}']:.4f}")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plot = raw.last(folder / "rx.raw", "transient")
        lines = report(figures(plot))
    except (raw.RawError, measure.MeasureError) as error:
        print(f"Error: rx post: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
