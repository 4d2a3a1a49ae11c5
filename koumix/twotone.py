"""Two-tone IIP2 from the IM2 at the tones' 1 MHz spacing, read apart from the DC-shift bench."""

import math

import numpy as np

from koumix import iip2, measure

TONES_HZ = (20e6, 21e6)
IM2_HZ = TONES_HZ[1] - TONES_HZ[0]
# the divider has started by 0.3 us, and the tones are fully on 400 ns before the window
RISE = 0.3e-6
RAMP = 300e-9
STOP = 2.0e-6
WINDOW = (1.0e-6, 2.0e-6)
EARLIER = (0.8e-6, 0.9e-6)
STEP = 0.1e-9
# a fit over half the window takes in what else the output holds at -29 dBm: the next multiples
# of 1 MHz and the IM3 beside the tones
FITTED_HZ = (IM2_HZ, 2 * IM2_HZ, 3 * IM2_HZ, 2 * TONES_HZ[0] - TONES_HZ[1], *TONES_HZ, 2 * TONES_HZ[1] - TONES_HZ[0])


def resample(time, value, window=WINDOW, step=STEP):
    """The waveform on a uniform grid over [start, stop) from the simulator's irregular steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise measure.MeasureError("waveform has fewer than two points or unequal lengths")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise")
    start, stop = window
    if not stop > start:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is empty")
    # a femtosecond of slack for window ends that are sums of floats
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return measure.uniform(time, value, start, stop, step)


def whole_periods(span, frequency):
    periods = span * frequency
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise measure.MeasureError(f"window of {span:g} s holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")


def phasors(time, value, window=WINDOW, step=STEP):
    """Phasors of the IM2 and of each tone by a DFT at their exact frequencies over the window.

    The window must hold whole periods of the IM2, the tones and the LO, so that none leaks into another.
    """
    span = window[1] - window[0]
    for frequency in (IM2_HZ, *TONES_HZ, iip2.LO_HZ):
        whole_periods(span, frequency)
    grid, uniform = resample(time, value, window, step)
    return {frequency: complex(measure.phasor(grid, uniform, frequency)) for frequency in (IM2_HZ, *TONES_HZ)}


def fitted(time, value, window, step=STEP, frequencies=FITTED_HZ):
    """Phasors by a joint least-squares fit of the frequencies and a constant.

    A window shorter than 1 us can't hold whole periods of both tones, so a DFT there would mix
    them; the joint fit parts them.
    """
    # average over each LO period first and divide its response out after: a half window need not
    # hold whole periods of the LO residue's products with the fitted frequencies, and it would leak
    count = round(1 / (iip2.LO_HZ * step))
    start, stop = window
    grid, uniform = resample(time, value, (start - count * step, stop), step)
    running = np.cumsum(np.concatenate(([0.0], uniform)))
    averaged = (running[count:] - running[:-count]) / count
    centres = grid[:averaged.size] + (count - 1) * step / 2
    inside = (centres >= start) & (centres < stop)
    centres, averaged = centres[inside], averaged[inside]

    columns = [np.ones_like(centres)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * centres
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.stack(columns, axis=1), averaged, rcond=None)[0]
    found = {}
    for index, frequency in enumerate(frequencies):
        response = math.sin(math.pi * frequency * count * step) / (count * math.sin(math.pi * frequency * step))
        found[frequency] = complex(solution[1 + 2 * index], -solution[2 + 2 * index]) / response
    return found


def halves(time, value, window=WINDOW, step=STEP):
    """How much each tone's amplitude changes from the first half of the window to the second, in dB.

    The multiples of 1 MHz are fitted too but not compared: half a window holds too little of them
    to part them from one another, so spread() judges the IM2 instead.
    """
    middle = (window[0] + window[1]) / 2
    first, second = fitted(time, value, (window[0], middle), step), fitted(time, value, (middle, window[1]), step)
    return {tone: measure.gain_db(second[tone], first[tone]) for tone in TONES_HZ}


def spread(time, value, starts=EARLIER, window=WINDOW, step=STEP):
    """The largest change of each amplitude, in dB, when the window starts at each of the earlier times instead."""
    reference = phasors(time, value, window, step)
    span = window[1] - window[0]
    found = dict.fromkeys(reference, 0.0)
    for start in starts:
        moved = phasors(time, value, (start, start + span), step)
        for frequency, phasor in moved.items():
            found[frequency] = max(found[frequency], abs(measure.gain_db(phasor, reference[frequency])))
    return found


def lowpass_gain(dc_gain, frequency, corner, quality):
    """The conversion gain at a baseband frequency: the DC gain through the biquad's low-pass response."""
    for name, number in (("DC gain", dc_gain), ("f0", corner), ("Q", quality)):
        if not math.isfinite(number) or number <= 0:
            raise measure.MeasureError(f"the {name} must be positive and finite, not {number!r}")
    return float(measure.biquad_magnitude(frequency, dc_gain, corner, quality))


def iip2_dbm(tone_dbm, im2_amplitude, gain):
    """Two-tone IIP2: the level at which the input-referred IM2 would equal each tone."""
    if not math.isfinite(gain) or gain <= 0:
        raise measure.MeasureError(f"the conversion gain must be positive and finite, not {gain!r}")
    if not math.isfinite(im2_amplitude) or im2_amplitude <= 0:
        raise measure.MeasureError(f"the IM2 amplitude must be positive and finite, not {im2_amplitude!r}")
    return 2 * tone_dbm - iip2.amplitude_dbm(im2_amplitude / gain)


def slope_db(low, high):
    """How much the IM2 grows between two levels, in dB."""
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise measure.MeasureError("IM2 amplitudes must be positive and finite")
    return 20 * math.log10(high / low)
