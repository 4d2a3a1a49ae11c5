"""DSB noise figure at 1 MHz by the frozen-LO method, with the bench's own conversion gain."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import measure, raw, rx_post, spice  # noqa: E402

OFFSET_HZ = 1e6
WINDOW_S = (0.8e-6, 1.8e-6)
SOURCE_OHM = 100.0
CELLS = ["koumix_biquad", "koumix"]

# With the LO frozen, the transconductor's baseband noise passes the on switch instead of being
# commutated up to the LO, and op-amp 1's own noise appears at its input at 401 MHz. So the RF run
# counts the source, transconductor, switches and bias, and the baseband run the I biquad alone.
SOURCE = ["rsp", "rsn"]
RF_PARTS = SOURCE + ["xrx.xtca", "xrx.xcore", "xrx.xbias"]
BASEBAND_PARTS = ["xrx.xbqi"]


def deck(name, body, folder):
    return spice.deck(name, folder, CELLS, ROOT / "bench" / body)


def own_gain_db(folder):
    plot = raw.last(folder / "tone.raw", "transient")
    return rx_post.tone_gain_db(plot, "i", OFFSET_HZ, WINDOW_S)


def spot(folder, name):
    """The power gain from the source to the output, and each device's output density."""
    plot = raw.last(folder / name, "noise spectral")
    output, referred = plot["onoise_spectrum"], plot["inoise_spectrum"]
    if output.size != 1:
        raise measure.MeasureError(f"{name} holds {output.size} points, not one")
    return (abs(output[0]) / abs(referred[0])) ** 2, measure.device_noise(plot)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        spice.run(deck("tone", "noise_tone.sp", folder), folder)
        gain = own_gain_db(folder)
        spice.run(deck("frozen", "noise_frozen.sp", folder), folder)
        rf_gain, rf_devices = spot(folder, "rf_noise.raw")
        rf_input = measure.group_noise(rf_devices, RF_PARTS) / rf_gain
        source_share = measure.group_noise(rf_devices, SOURCE) / rf_gain
        _, bb_devices = spot(folder, "bb_noise.raw")
        baseband = measure.group_noise(bb_devices, BASEBAND_PARTS)
        figure = measure.noise_figure_db(rf_input, baseband, gain, SOURCE_OHM, kelvin)
    except (RuntimeError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: noise bench: {error}")
        return 1
    source = 4 * measure.BOLTZMANN * kelvin * SOURCE_OHM
    print(f"gain_db = {gain:.4f}")
    print(f"source_check = {source_share / source:.4f}")
    print(f"rf_noise_factor = {rf_input / source:.4f}")
    print(f"bb_noise_factor = {baseband / (2 * 10 ** (gain / 10) * source):.4f}")
    print(f"nf_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
