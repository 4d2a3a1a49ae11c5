"""Block runs at the corner that give the baseband model its parameters."""

import math
from pathlib import Path

import numpy as np

from koumix import iip2, measure, raw, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["koumix_biquad", "koumix"]

# the core run's tone sits 10 MHz above the lo, so that 100 ns holds a whole period; with ideal
# virtual grounds the share eta doesn't depend on the offset. the window follows 200 ns of settling
ETA_OFFSET_HZ = 10e6
ETA_TONE_V = 10e-3
ETA_WINDOW_S = (200e-9, 300e-9)
ETA_STEP_S = 20e-12

# the biquad fit takes |Z| well below its second pole
FIT_HZ = (1e5, 2e5, 5e5, 1e6, 1.5e6, 2e6, 2.5e6, 3e6)


def deck(name, body, folder, lines=()):
    return spice.deck(name, folder, CELLS, ROOT / "bench" / body, lines)


def gain(folder, name="gain", lines=()):
    """R_F, and g_m per side at the pair and referred to the EMF, from the transconductor's AC run."""
    text = spice.run(deck(name, "mc_iip2_gain.sp", folder, lines), folder)
    values = spice.printed(text, ["rf_ohm", "gm_ms", "gm_emf_ms"])
    return {"rf_ohm": values["rf_ohm"], "gm_s": values["gm_ms"] * 1e-3, "gm_emf_s": values["gm_emf_ms"] * 1e-3}


def eta(folder, gm_emf, lines=()):
    """Each channel's share of the ideally commutated current at the virtual ground, and Q against I."""
    lines = [*lines, f".param offset={ETA_OFFSET_HZ:.6e} tone={ETA_TONE_V:.6e}", ".options klu",
             ".save i(vbip) i(vbin) i(vbqp) i(vbqn)", f".tran 20p {ETA_WINDOW_S[1]:.6e}",
             ".control", "run", "write eta.raw", ".endc"]
    spice.run(deck("eta", "model_eta.sp", folder, lines), folder)
    plot = raw.last(Path(folder) / "eta.raw", "transient")
    ideal = iip2.conversion_gain(gm_emf, 1.0, 1.0) * ETA_TONE_V / 2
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


def biquad(folder, lines=()):
    """R_F, f0 and Q of the biquad fitted to its transimpedance from an AC run, and its -3 dB corner."""
    lines = [*lines, ".control", "op", "ac dec 40 10k 10meg", "write biquad.raw", ".endc"]
    spice.run(deck("biquad", "model_biquad.sp", folder, lines), folder)
    plot = raw.last(Path(folder) / "biquad.raw", "ac")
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


def parameters(transconductor, share, filter_fit):
    """The model's parameters from the three block runs."""
    return {"gm": transconductor["gm_emf_s"], "eta": share["eta_i"], "rf": filter_fit["rf_ohm"],
            "f0": filter_fit["f0_hz"], "q": filter_fit["q"], "gain_q": share["gain_q_db"],
            "phase_q": share["phase_q_deg"]}


# with the LO frozen, the transconductor's baseband noise passes the on switch instead of being
# commutated up to the LO, and op-amp 1's own noise appears at its input at 401 MHz. So the RF run
# counts the source, transconductor, switches and bias, and the baseband run the I biquad alone
RF_NOISE_HZ = 401e6
SOURCE_NOISE = ["rsp", "rsn"]
RF_NOISE_PARTS = ["xrx.xtca", "xrx.xcore", "xrx.xbias"]
BASEBAND_NOISE_PARTS = ["xrx.xbqi"]
RF_NOISE_GROUPS = {"tca": ["xrx.xtca"], "core": ["xrx.xcore"], "bias": ["xrx.xbias"]}
BASEBAND_NOISE_GROUPS = {
    "opamp1": ["xrx.xbqi.xop1"],
    "opamp2": ["xrx.xbqi.xop2"],
    "rf": ["xrx.xbqi.xrfp", "xrx.xbqi.xrfn"],
    "r1": ["xrx.xbqi.xr1p", "xrx.xbqi.xr1n"],
    "r2": ["xrx.xbqi.xr2pa", "xrx.xbqi.xr2pb", "xrx.xbqi.xr2na", "xrx.xbqi.xr2nb"],
}


def noise_spot(plot, frequency):
    """Power gain from the source EMF to the output, and each device's output density, from a one-point .noise plot."""
    output, referred = plot["onoise_spectrum"], plot["inoise_spectrum"]
    if output.size != 1:
        raise measure.MeasureError(f"noise plot '{plot.name}' holds {output.size} points, not one")
    found = float(np.real(plot["frequency"][0]))
    if not math.isclose(found, frequency, rel_tol=1e-9):
        raise measure.MeasureError(f"noise plot '{plot.name}' is at {found:g} Hz, not {frequency:g} Hz")
    if not abs(referred[0]) > 0:
        raise measure.MeasureError(f"noise plot '{plot.name}' has no input-referred noise")
    return (abs(output[0]) / abs(referred[0])) ** 2, measure.device_noise(plot)


def frozen_noise(folder, baseband_hz=(1e6,), name="frozen"):
    """Frozen-LO .noise of the receiver, at 401 MHz to the I virtual ground and at each baseband frequency to the I output.

    Returns the RF spot and a dict of the baseband spots by frequency, each spot as noise_spot() gives it.
    """
    runs = [("v(xrx.bip, xrx.bin)", RF_NOISE_HZ), *(("v(outip, outin)", frequency) for frequency in baseband_hz)]
    lines = [".control"]
    files = []
    for index, (output, frequency) in enumerate(runs, 1):
        files.append(Path(folder) / f"{name}_{index}.raw")
        files[-1].unlink(missing_ok=True)
        # a one-point run makes its spectrum plot only, so the runs leave noise1, noise2 and so on
        lines += [f"noise {output} vin lin 1 {frequency:.9e} {frequency:.9e} 1", f"setplot noise{index}",
                  f"write {files[-1].name} all"]
    lines.append(".endc")
    spice.run(deck(name, "noise_frozen.inc", folder, lines), folder)
    spots = [noise_spot(raw.last(path, "noise spectral"), frequency) for path, (_, frequency) in zip(files, runs)]
    return spots[0], dict(zip(baseband_hz, spots[1:]))


def split_noise(devices, whole, groups):
    """The summed density of each group; together the groups must hold every device under whole exactly once."""
    found = {group: measure.group_noise(devices, prefixes) for group, prefixes in groups.items()}
    total = measure.group_noise(devices, whole)
    if not math.isclose(sum(found.values()), total, rel_tol=1e-9):
        raise measure.MeasureError(f"the groups {', '.join(groups)} sum to {sum(found.values()):.6e} V^2/Hz, "
                                   f"not the {total:.6e} V^2/Hz of {', '.join(whole)}")
    return found


def source_density(kelvin, source_ohm=iip2.SOURCE_OHM):
    """Thermal noise of the source, V^2/Hz of EMF."""
    return 4 * measure.BOLTZMANN * kelvin * source_ohm


def noise_parts(rf_spot, baseband_spot, gain_db, kelvin):
    """Each device group's share of the DSB noise factor F - 1, from the frozen-LO spots and the conversion gain."""
    rf_gain, rf_devices = rf_spot
    _, baseband_devices = baseband_spot
    source = source_density(kelvin)
    gain = 10 ** (gain_db / 10)
    parts = {group: density / rf_gain / source
             for group, density in split_noise(rf_devices, RF_NOISE_PARTS, RF_NOISE_GROUPS).items()}
    for group, density in split_noise(baseband_devices, BASEBAND_NOISE_PARTS, BASEBAND_NOISE_GROUPS).items():
        parts[group] = density / (2 * gain * source)
    return parts


def rf_input_noise(rf_spot):
    """The RF run's noise of the source, transconductor, core and bias, referred to the EMF (V^2/Hz)."""
    rf_gain, rf_devices = rf_spot
    return measure.group_noise(rf_devices, SOURCE_NOISE + RF_NOISE_PARTS) / rf_gain


def input_noise(rf_input, baseband_referred, kelvin):
    """The model's en (V/sqrt(Hz)) and fc (Hz): the receiver's added noise at the envelope's I part.

    rf_input is the RF run's input-referred density with the source's own (V^2/Hz of EMF), and
    baseband_referred the baseband part referred to the input at two frequencies or more, {Hz: V^2/Hz},
    which is fitted to b (1 + c / f). The RF part is white.
    """
    source = source_density(kelvin)
    if rf_input < source * (1 - 1e-6):
        raise measure.MeasureError("input-referred noise below the source's own")
    if len(baseband_referred) < 2:
        raise measure.MeasureError("the flicker fit needs the baseband part at two frequencies or more")
    frequency = np.array(sorted(baseband_referred), dtype=float)
    density = np.array([baseband_referred[item] for item in frequency])
    if np.any(frequency <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("the baseband part needs positive frequencies and densities")
    (white, flicker), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(frequency), 1 / frequency]), density, rcond=None)
    if white <= 0 or flicker < -1e-9 * white * frequency[0]:
        raise measure.MeasureError(f"the baseband part is not b (1 + c / f) with b > 0 and c >= 0 "
                                   f"(white {white:.3e} V^2/Hz, flicker {flicker:.3e} V^2)")

    # a white part fits a corner of a few rounding errors either side of zero
    flicker = max(flicker, 0.0)

    # both sidebands fold onto the envelope's I part, so it carries twice the RF density
    squared = 2 * (rf_input - source) + white
    return math.sqrt(squared), flicker / squared


def referred_baseband(densities, gain_db, gain_hz, filter_fit):
    """The I biquad's output densities {Hz: V^2/Hz} referred to the model's input.

    The transistors' conversion gain at gain_hz refers them, as in the frozen-LO noise figure, so that
    en is the receiver's own input noise like the RF part, whatever the model's agreement error. The
    model's |H(f)|^2 carries that gain to the other frequencies.
    """
    def shape(frequency):
        return measure.biquad_magnitude(frequency, 1.0, filter_fit["f0_hz"], filter_fit["q"]) ** 2

    gain = 10 ** (gain_db / 10) / shape(gain_hz)
    return {frequency: density / (gain * shape(frequency)) for frequency, density in densities.items()}
