"""DSB noise figure at 1 MHz by the frozen-LO method, with the bench's own conversion gain."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import blocks, measure, raw, rx_post, spice  # noqa: E402

OFFSET_HZ = 1e6
WINDOW_S = (0.8e-6, 1.8e-6)
SOURCE_OHM = 100.0
CELLS = ["koumix_biquad", "koumix"]


def deck(name, body, folder):
    return spice.deck(name, folder, CELLS, ROOT / "bench" / body)


def own_gain_db(folder):
    plot = raw.last(folder / "tone.raw", "transient")
    return rx_post.tone_gain_db(plot, "i", OFFSET_HZ, WINDOW_S)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        spice.run(deck("tone", "noise_tone.sp", folder), folder)
        gain = own_gain_db(folder)
        tone_cpu = cpu_seconds()
        rf_spot, baseband_spots = blocks.frozen_noise(folder, (OFFSET_HZ,))
        rf_gain, rf_devices = rf_spot
        rf_input = blocks.rf_input_noise(rf_spot)
        source_share = measure.group_noise(rf_devices, blocks.SOURCE_NOISE) / rf_gain
        baseband = measure.group_noise(baseband_spots[OFFSET_HZ][1], blocks.BASEBAND_NOISE_PARTS)
        figure = measure.noise_figure_db(rf_input, baseband, gain, SOURCE_OHM, kelvin)
        parts = blocks.noise_parts(rf_spot, baseband_spots[OFFSET_HZ], gain, kelvin)
        noise_cpu = cpu_seconds() - tone_cpu
    except (RuntimeError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: noise bench: {error}")
        return 1

    source = blocks.source_density(kelvin, SOURCE_OHM)
    print(f"gain_db = {gain:.4f}")
    print(f"source_check = {source_share / source:.4f}")
    print(f"rf_noise_factor = {rf_input / source:.4f}")
    print(f"bb_noise_factor = {baseband / (2 * 10 ** (gain / 10) * source):.4f}")
    print(f"nf_db = {figure:.4f}")
    for group, share in parts.items():
        print(f"nf_part_{group} = {share:.4f}")
    print(f"cpu_tone_s = {tone_cpu:.1f}")
    print(f"cpu_noise_s = {noise_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
