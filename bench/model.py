"""Model bench: the model's parameters from block runs at the corner, and its conversion gain at 1 MHz
against a short transient of the whole receiver on transistors."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import iip2, measure, raw, rx_post, spice  # noqa: E402

CELLS = ["koumix_biquad", "koumix"]
MODEL = ROOT / "build" / "model" / "koumix.osdi"

# the core run's tone sits 10 MHz above the lo, so that 100 ns holds a whole period; with ideal
# virtual grounds the share eta doesn't depend on the offset. the window follows 200 ns of settling
ETA_OFFSET_HZ = 10e6
ETA_TONE_V = 10e-3
ETA_WINDOW_S = (200e-9, 300e-9)
ETA_STEP_S = 20e-12

# the whole receiver's tone, as in the noise bench's own gain run
OFFSET_HZ = 1e6
TONE_WINDOW_S = (0.8e-6, 1.8e-6)

# the biquad fit takes |Z| well below its second pole
FIT_HZ = (1e5, 2e5, 5e5, 1e6, 1.5e6, 2e6, 2.5e6, 3e6)


def deck(name, body, folder, lines=()):
    return spice.deck(name, folder, CELLS, ROOT / "bench" / body, lines)


def gain_block(folder):
    """g_m per side referred to the EMF, from the transconductor's AC run."""
    text = spice.run(deck("gain", "mc_iip2_gain.sp", folder), folder)
    return spice.printed(text, ["gm_emf_ms"])["gm_emf_ms"] * 1e-3


def eta_block(folder, gm_emf):
    """Each channel's share of the ideally commutated current at the virtual ground, and Q against I."""
    lines = [f".param offset={ETA_OFFSET_HZ:.6e} tone={ETA_TONE_V:.6e}", ".options klu",
             ".save i(vbip) i(vbin) i(vbqp) i(vbqn)", f".tran 20p {ETA_WINDOW_S[1]:.6e}",
             ".control", "run", "write eta.raw", ".endc"]
    spice.run(deck("eta", "model_eta.sp", folder, lines), folder)
    plot = raw.last(folder / "eta.raw", "transient")
    ideal = math.sqrt(2) / math.pi * gm_emf * ETA_TONE_V / 2
    found = {}
    for channel, positive, negative in (("i", "i(vbip)", "i(vbin)"), ("q", "i(vbqp)", "i(vbqn)")):
        grid, current = measure.uniform(plot["time"], (plot[positive] - plot[negative]) / 2, *ETA_WINDOW_S, ETA_STEP_S)
        found[channel] = measure.phasor(grid, current, ETA_OFFSET_HZ)
    return {
        "eta_i": abs(found["i"]) / ideal,
        "eta_q": abs(found["q"]) / ideal,
        "gain_q_db": measure.gain_db(found["q"], found["i"]),
        "phase_q_deg": measure.quadrature_phase_deg(found["i"], found["q"]) - 90,
    }


def biquad_block(folder):
    """R_F, f0 and Q of the biquad fitted to its transimpedance from an AC run."""
    lines = [".control", "op", "ac dec 40 10k 10meg", "write biquad.raw", ".endc"]
    spice.run(deck("biquad", "model_biquad.sp", folder, lines), folder)
    plot = raw.last(folder / "biquad.raw", "ac")
    frequency = np.real(plot["frequency"])
    impedance = np.abs((plot["v(outp)"] - plot["v(outn)"]) / (plot["i(vsenp)"] - plot["i(vsenn)"]))
    points = np.interp(FIT_HZ, frequency, impedance)
    peak, corner, quality = measure.biquad_fit(FIT_HZ, points)
    return {"rf_ohm": peak, "f0_hz": corner, "q": quality, "f3db_hz": falls_3db(frequency, impedance)}


def falls_3db(frequency, magnitude):
    """The first frequency where the magnitude falls 3 dB under its value at the lowest frequency."""
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the response never falls 3 dB within the sweep")
    k = below[0]
    return float(np.interp(magnitude[0] / math.sqrt(2), [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]]))


def model_block(folder, parameters):
    """The compiled model's gain at 1 MHz and its -3 dB corner, from an AC run of its I channel."""
    if not MODEL.is_file():
        raise spice.SpiceError(f"{MODEL} is missing: make model compiles it")
    values = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    text = "\n".join([
        "* koumix model at the corner's parameters",
        ".control", f"pre_osdi {MODEL}", ".endc",
        f".model kmx koumix {values}",
        "vi ei 0 dc 0 ac 1", "vq eq 0 dc 0",
        "nrx ei eq oi oq kmx",
        ".control", "ac dec 200 10k 10meg", "write model.raw", ".endc", ".end", ""])
    path = Path(folder) / "model.sp"
    path.write_text(text)
    spice.run(path, folder)
    plot = raw.last(Path(folder) / "model.raw", "ac")
    frequency = np.real(plot["frequency"])
    magnitude = np.abs(plot["v(oi)"])
    at_offset = float(np.interp(OFFSET_HZ, frequency, magnitude))
    return 20 * math.log10(at_offset), falls_3db(frequency, magnitude)


def transistor_gain(folder):
    """Conversion gain of each channel at 1 MHz from the whole receiver's transient."""
    spice.run(deck("tone", "noise_tone.sp", folder, [".save v(outqp) v(outqn)", ".options klu"]), folder)
    plot = raw.last(folder / "tone.raw", "transient")
    return {channel: rx_post.tone_gain_db(plot, channel, OFFSET_HZ, TONE_WINDOW_S) for channel in ("i", "q")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        gm_emf = gain_block(folder)
        eta = eta_block(folder, gm_emf)
        biquad = biquad_block(folder)
        parameters = {"gm": gm_emf, "eta": eta["eta_i"], "rf": biquad["rf_ohm"], "f0": biquad["f0_hz"],
                      "q": biquad["q"], "gain_q": eta["gain_q_db"], "phase_q": eta["phase_q_deg"]}
        cg_model_db, f3db_model = model_block(folder, parameters)
        rx = transistor_gain(folder)
    except (spice.SpiceError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: model bench: {error}")
        return 1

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
    print(f"cg_rx_i_db = {rx['i']:.4f}")
    print(f"cg_rx_q_db = {rx['q']:.4f}")
    print(f"cg_error_db = {max(abs(cg_model_db - rx['i']), abs(cg_model_db + eta['gain_q_db'] - rx['q'])):.4f}")
    print(f"f3db_model_mhz = {f3db_model / 1e6:.4f}")
    print(f"f3db_biquad_mhz = {biquad['f3db_hz'] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
