"""Model bench: the model's parameters and input noise from block runs at the corner, and its conversion gain
at 1 MHz against a short transient of the whole receiver on transistors."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import blocks, iip2, measure, model, raw, rx_post, spice  # noqa: E402

CELLS = ["koumix_biquad", "koumix"]

# the whole receiver's tone, as in the noise bench's own gain run
OFFSET_HZ = 1e6
TONE_WINDOW_S = (0.8e-6, 1.8e-6)

# the baseband noise at a low frequency as well, for the flicker corner
NOISE_HZ = (1e4, OFFSET_HZ)


def deck(name, body, folder, lines=()):
    return spice.deck(name, folder, CELLS, ROOT / "bench" / body, lines)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transistor_gain(folder):
    """Conversion gain of each channel at 1 MHz from the whole receiver's transient."""
    spice.run(deck("tone", "noise_tone.sp", folder, [".save v(outqp) v(outqn)", ".options klu"]), folder)
    plot = raw.last(folder / "tone.raw", "transient")
    return {channel: rx_post.tone_gain_db(plot, channel, OFFSET_HZ, TONE_WINDOW_S) for channel in ("i", "q")}


def model_corner(folder, parameters):
    """The -3 dB corner of the model's I channel, from an AC sweep."""
    (plot,) = model.run(folder, "model_sweep", parameters, ["vi ei 0 dc 0 ac 1", "vq eq 0 dc 0"], ["ac dec 200 10k 10meg"])
    return blocks.falls_3db(np.real(plot["frequency"]), np.abs(plot["v(oi)"]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        transconductor = blocks.gain(folder)
        gm_emf = transconductor["gm_emf_s"]
        eta = blocks.eta(folder, gm_emf)
        biquad = blocks.biquad(folder)
        parameters = blocks.parameters(transconductor, eta, biquad)
        cpu = {"blocks": cpu_seconds()}
        rf_spot, baseband_spots = blocks.frozen_noise(folder, NOISE_HZ)
        cpu["noise"] = cpu_seconds()
        rx = transistor_gain(folder)
        cpu["tone"] = cpu_seconds()

        rf_input = blocks.rf_input_noise(rf_spot)
        baseband = {frequency: measure.group_noise(spot[1], blocks.BASEBAND_NOISE_PARTS)
                    for frequency, spot in baseband_spots.items()}
        referred = blocks.referred_baseband(baseband, rx["i"], OFFSET_HZ, biquad)
        parameters["en"], parameters["fc"] = blocks.input_noise(rf_input, referred, kelvin)
        nf_frozen = measure.noise_figure_db(rf_input, baseband[OFFSET_HZ], rx["i"], iip2.SOURCE_OHM, kelvin)

        oi, oq = model.phasors(folder, parameters, OFFSET_HZ)
        f3db_model = model_corner(folder, parameters)
        nf_model = model.noise_figure_db(folder, parameters, OFFSET_HZ, kelvin)
        cpu["model"] = cpu_seconds()
    except (spice.SpiceError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: model bench: {error}")
        return 1

    cg_model_db = 20 * math.log10(abs(oi))
    cg_model_q_db = 20 * math.log10(abs(oq))
    equation_db = 20 * math.log10(iip2.conversion_gain(gm_emf, biquad["rf_ohm"], eta["eta_i"]))
    print(f"gm_emf_ms = {gm_emf * 1e3:.4f}")
    print(f"eta_i = {eta['eta_i']:.4f}")
    print(f"eta_q = {eta['eta_q']:.4f}")
    print(f"gain_q_db = {eta['gain_q_db']:.4f}")
    print(f"phase_q_deg = {eta['phase_q_deg']:.4f}")
    print(f"rf_ohm = {biquad['rf_ohm']:.2f}")
    print(f"f0_mhz = {biquad['f0_hz'] / 1e6:.4f}")
    print(f"q = {biquad['q']:.4f}")
    print(f"cg_equation_db = {equation_db:.4f}")
    print(f"cg_model_db = {cg_model_db:.4f}")
    print(f"cg_model_q_db = {cg_model_q_db:.4f}")
    print(f"cg_rx_i_db = {rx['i']:.4f}")
    print(f"cg_rx_q_db = {rx['q']:.4f}")
    print(f"cg_error_db = {max(abs(cg_model_db - rx['i']), abs(cg_model_q_db - rx['q'])):.4f}")
    print(f"f3db_model_mhz = {f3db_model / 1e6:.4f}")
    print(f"f3db_biquad_mhz = {biquad['f3db_hz'] / 1e6:.4f}")
    print(f"en_nv = {parameters['en'] * 1e9:.4f}")
    print(f"fc_khz = {parameters['fc'] / 1e3:.4f}")
    print(f"nf_frozen_db = {nf_frozen:.4f}")
    print(f"nf_model_db = {nf_model:.4f}")
    start = 0.0
    for step, end in cpu.items():
        print(f"cpu_{step}_s = {end - start:.1f}")
        start = end
    return 0


if __name__ == "__main__":
    sys.exit(main())
