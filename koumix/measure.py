"""Receiver figures from simulated waveforms and noise densities."""

import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    """A measurement whose input can't give a trustworthy figure."""


def uniform(time, value, start, stop, step):
    """The waveform on a uniform grid over [start, stop), by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform has fewer than two points or unequal lengths")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency):
    """Complex amplitude A of the tone, with value ~ Re(A exp(j 2 pi f t)) over a whole number of periods."""
    time = np.asarray(time, dtype=float)
    span = time[-1] - time[0] + (time[1] - time[0])
    periods = span * frequency
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window of {span:g} s holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    return 2 * np.mean(np.asarray(value) * np.exp(-2j * np.pi * frequency * time))


def pair_phasors(plot, positive, negative, window, step, frequencies):
    """Phasors of the voltage between two saved nodes at each frequency, over the window (start, stop)."""
    grid, value = uniform(plot["time"], plot[positive] - plot[negative], *window, step)
    return {frequency: phasor(grid, value, frequency) for frequency in frequencies}


def gain_db(output, reference):
    """20 log of the ratio of two tone amplitudes."""
    if abs(reference) == 0 or abs(output) == 0:
        raise MeasureError("a tone amplitude is zero")
    return 20 * math.log10(abs(output) / abs(reference))


def quadrature_phase_deg(in_phase, quadrature):
    """How far Q leads I, in degrees, from their phasors at one frequency: +90 for a correct receiver."""
    if abs(in_phase) == 0 or abs(quadrature) == 0:
        raise MeasureError("a tone amplitude is zero")
    return math.degrees(np.angle(quadrature / in_phase))


def image_rejection_db(in_phase, quadrature):
    """10 log P(-f)/P(+f) of I + jQ from the two phasors: the wanted signal lies at -f."""
    wanted = abs(np.conj(in_phase) + 1j * np.conj(quadrature)) ** 2
    image = abs(in_phase + 1j * quadrature) ** 2
    if wanted == 0:
        raise MeasureError("no wanted signal at -f in I + jQ")
    if image == 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def biquad_magnitude(frequency, peak, corner, quality):
    ratio = np.asarray(frequency) / corner
    return peak / np.sqrt((1 - ratio**2) ** 2 + (ratio / quality) ** 2)


def biquad_fit(frequency, magnitude):
    """DC gain, f0 and Q of a second-order low-pass fitted to |H| at the given frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise MeasureError("a biquad fit needs three points or more")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("a biquad fit needs positive, finite magnitudes")

    def error(parameters):
        peak, corner, quality = np.exp(parameters)
        return np.log(biquad_magnitude(frequency, peak, corner, quality)) - np.log(magnitude)

    start = np.log([magnitude[0], np.median(frequency), 0.7])
    result = least_squares(error, start, method="lm")
    if not result.success:
        raise MeasureError(f"biquad fit did not converge: {result.message}")
    peak, corner, quality = np.exp(result.x)
    if np.max(np.abs(result.fun)) > 0.05:
        raise MeasureError(f"the points are not a second-order low-pass (residue {np.max(np.abs(result.fun)):.3f} in log)")
    return peak, corner, quality


def corner_frequency(corner, quality):
    """The -3 dB frequency of a second-order low-pass with the given f0 and Q."""
    term = 1 / quality**2 - 2
    return corner * math.sqrt((-term + math.sqrt(term**2 + 4)) / 2)


NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def device_noise(plot):
    """Output noise density (V^2/Hz) of each device, from a .noise plot written with a summary per point."""
    found = {}
    for name in plot.names:
        if name.startswith("onoise_") and name != "onoise_spectrum":
            device = name[len("onoise_"):]
            if device.endswith(("_1overf", "_thermal")):
                continue
        elif name.startswith("onoise."):
            device = name[len("onoise."):]
            if device.rsplit(".", 1)[-1] in NOISE_PARTS:
                continue
        else:
            continue
        found[device] = float(abs(plot[name][0])) ** 2
    if not found:
        raise MeasureError(f"plot '{plot.name}' has no noise of single devices")
    return found


def group_noise(devices, prefixes):
    """The summed density of the devices whose names start with any of the prefixes."""
    chosen = [name for name in devices if any(_within(name, prefix) for prefix in prefixes)]
    missing = [prefix for prefix in prefixes if not any(_within(name, prefix) for name in devices)]
    if missing:
        raise MeasureError(f"no device noise under {', '.join(missing)}")
    return sum(devices[name] for name in chosen)


def _within(name, prefix):
    path = name.split(".", 1)[1] if name[:2] in ("m.", "r.", "c.", "d.", "q.") else name
    return path == prefix or path.startswith(prefix + ".")


def noise_figure_db(rf_input_density, baseband_output_density, conversion_gain_db, source_ohm, kelvin):
    """DSB noise figure of a frozen-LO estimate.

    rf_input_density is the noise at the RF input referred to the source EMF (V^2/Hz), with the source's own
    included; baseband_output_density is the output noise of the baseband (V^2/Hz). Both sidebands carry the
    source's noise and the signal, so the baseband part is referred through twice the conversion power gain.
    """
    if rf_input_density <= 0 or baseband_output_density < 0:
        raise MeasureError("noise densities must be positive")
    source = 4 * BOLTZMANN * kelvin * source_ohm
    if rf_input_density < source * (1 - 1e-6):
        raise MeasureError("input-referred noise below the source's own, so the run can't be read as a noise figure")
    gain = 10 ** (conversion_gain_db / 10)
    factor = rf_input_density / source + baseband_output_density / (2 * gain * source)
    return 10 * math.log10(factor)
