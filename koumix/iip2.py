"""Uncalibrated IIP2 from the baseband DC shift under a CW blocker 20 MHz above the LO."""

import math
from dataclasses import dataclass

import numpy as np

from koumix import measure

SOURCE_OHM = 100.0
LO_HZ = 400e6
BEAT_HZ = 20e6
BLOCKER_HZ = LO_HZ + BEAT_HZ
LEVELS_DBM = (-35.0, -29.0)
ETA = 0.9
# the project row iip2_floor holds the run without mismatch to this reading, taken from each
# level's shift alone
FLOOR_DBM = 55.0
# an error term of the floor's size moves a channel 14 dB under it by -2.3 to +1.7 dB, so a reading
# above floor - 14 dB is unresolved and stands as that bound. a bound counts against a bar only
# where it clears the bar by 6 dB
FLOOR_MARGIN_DB = 14.0
BOUND_CLEARANCE_DB = 6.0
SLOPE_DB = 12.0
SLOPE_TOLERANCE_DB = 1.0
# a channel read within this distance of a bar must pass the slope check to meet it
SLOPE_SPAN_DB = 10.0
# a window is settled when its dc part moves by at most this share of the shift difference that a
# channel at the bar shows between the levels; a tail of that size moves such a channel by 0.17 dB
DRIFT_SHARE = 0.02
# harmonics of the beat fitted in each window
HARMONICS = 3


@dataclass(frozen=True)
class Schedule:
    """Times of the blocker bench in seconds: reference window, then two ramped steps, each settled and averaged."""

    reference: float
    window: float
    ramp: float
    settle: float
    beat: float = BEAT_HZ

    def __post_init__(self):
        if not self.beat > 0:
            raise measure.MeasureError("the beat frequency must be positive")
        # the second step must start at the beat phase of the first, so that their rings cancel in a2
        for name, span in (("window", self.window), ("step spacing", self.ramp + self.settle + self.window)):
            periods = span * self.beat
            if periods < 0.999 or abs(periods - round(periods)) > 1e-6:
                raise measure.MeasureError(f"{name} of {span:g} s is not a whole number of beat periods")

    @property
    def rises(self):
        first = self.reference + self.window
        return first, first + self.ramp + self.settle + self.window

    @property
    def windows(self):
        first, second = self.rises
        return (
            (self.reference, self.reference + self.window),
            (first + self.ramp + self.settle, second),
            (second + self.ramp + self.settle, second + self.ramp + self.settle + self.window),
        )

    @property
    def stop(self):
        return self.windows[-1][1]


@dataclass(frozen=True)
class Reading:
    """One channel: the raw IIP2, what is reported, and the checks that decide whether it meets a bar."""

    shifts: tuple
    drifts: tuple
    gain: float
    raw_dbm: float
    dbm: float
    bounded: bool
    slope_db: float
    slope_ok: bool

    def settled(self, bar_dbm):
        return max(abs(drift) for drift in self.drifts) <= drift_limit(self.gain, bar_dbm)

    def meets(self, bar_dbm):
        if not self.settled(bar_dbm):
            return False
        if abs(self.raw_dbm - bar_dbm) <= SLOPE_SPAN_DB and not self.slope_ok:
            return False
        if self.bounded:
            return self.dbm >= bar_dbm + BOUND_CLEARANCE_DB
        return self.dbm >= bar_dbm


# after 350 ns of settling the -29 dBm windows of failing samples still moved by 3 to 20%. runs
# with 1 us of settling at tt moved by 1.7 uV across the window after 350 ns, 0.5 uV after 550 ns
# and 0.3 uV after 750 ns, where the time-step pattern leaves about as much
SCHEDULE = Schedule(reference=1.0e-6, window=100e-9, ramp=300e-9, settle=550e-9)


def emf_amplitude(dbm, source_ohm=SOURCE_OHM):
    """EMF amplitude of a source whose available power is dbm."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def amplitude_dbm(amplitude, source_ohm=SOURCE_OHM):
    """Available power in dBm of a source whose EMF amplitude is given."""
    if amplitude <= 0:
        raise measure.MeasureError("an amplitude must be positive")
    return 10 * math.log10(amplitude**2 / (8 * source_ohm) / 1e-3)


def conversion_gain(gm_per_side, feedback_ohm, eta=ETA):
    """Differential output over differential EMF at baseband: (sqrt 2 / pi) g_m R_F eta."""
    if gm_per_side <= 0 or feedback_ohm <= 0 or not 0 < eta <= 1:
        raise measure.MeasureError("gain equation needs a positive g_m and R_F and 0 < eta <= 1")
    return math.sqrt(2) / math.pi * gm_per_side * feedback_ohm * eta


def checked_window(time, value, start, stop, period=1 / BEAT_HZ):
    """The run as arrays, once the window [start, stop) is known to hold whole beat periods inside it."""
    periods = (stop - start) / period
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s holds {periods:.4f} beat periods, not a whole number")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise measure.MeasureError("waveform has fewer than two points or unequal lengths")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise")
    # a femtosecond of slack for window ends that are sums of floats
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if not np.all(np.isfinite(value[inside])):
        raise measure.MeasureError("waveform holds a value that is not finite")
    return time, value


def window_mean(time, value, start, stop, period=1 / BEAT_HZ):
    """Mean over [start, stop) of the waveform as the simulator left it, piecewise linear between its points."""
    time, value = checked_window(time, value, start, stop, period)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("waveform holds a value that is not finite")
    return float(np.trapezoid(values, points) / (stop - start))


def window_fit(time, value, start, stop, period=1 / BEAT_HZ, harmonics=HARMONICS, points=4000):
    """DC level at the centre of [start, stop) and its change across the window, from a least-squares fit.

    The fit holds a DC part with a linear drift, and each beat harmonic with an envelope that may
    change linearly, on a uniform grid interpolated from the simulator's points. A plain mean over
    whole periods takes in -dA / (2 pi N) of a beat whose amplitude changes by dA over N periods.
    """
    time, value = checked_window(time, value, start, stop, period)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    sampled = np.interp(grid, time, value)
    across = (grid - (start + stop) / 2) / (stop - start)
    columns = [np.ones_like(grid), across]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * np.pi * harmonic * grid / period
        for wave in (np.cos(phase), np.sin(phase)):
            columns += [wave, across * wave]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return float(solution[0]), float(solution[1])


def windows(time, value, schedule):
    """The fitted level and drift of the reference window and of each level's window."""
    return [window_fit(time, value, *window, 1 / schedule.beat) for window in schedule.windows]


def shifts_and_drifts(time, value, schedule):
    """The DC shifts at the two levels against the reference window, and each window's drift, reference first."""
    (reference, _), (first, _), (second, _) = found = windows(time, value, schedule)
    return (first - reference, second - reference), tuple(drift for _, drift in found)


def shifts(time, value, schedule):
    """DC shift at the two blocker levels against the reference window."""
    return shifts_and_drifts(time, value, schedule)[0]


def drifts(time, value, schedule):
    """How far the DC part moves across each window, reference first."""
    return shifts_and_drifts(time, value, schedule)[1]


def drift_limit(gain, bar_dbm, levels_dbm=LEVELS_DBM):
    """The largest drift of a settled window: a share of the shift difference of a channel at the bar."""
    amplitude1, amplitude2 = (emf_amplitude(level) for level in levels_dbm)
    coefficient = gain / emf_amplitude(bar_dbm)
    return DRIFT_SHARE * coefficient * (amplitude2**2 - amplitude1**2) / 2


def single_level_dbm(shift, gain, level_dbm):
    """IIP2 read from one level's shift alone, as if all of it were the second-order term."""
    return iip2_dbm(gain, 2 * shift / emf_amplitude(level_dbm) ** 2)


def second_order(shift1, shift2, amplitude1, amplitude2):
    """a2 of shift(A) = c + a2 A^2 / 2 from two levels, which removes an error common to both."""
    if not 0 < amplitude1 < amplitude2:
        raise measure.MeasureError("the two blocker amplitudes must rise")
    return 2 * (shift2 - shift1) / (amplitude2**2 - amplitude1**2)


def iip2_dbm(gain, coefficient):
    """Two-tone IIP2 at the source: the input amplitude where the IM2 term a2 A^2 meets the wanted G A."""
    if gain <= 0:
        raise measure.MeasureError("the conversion gain must be positive")
    if coefficient == 0:
        return math.inf
    return amplitude_dbm(gain / abs(coefficient))


def read_channel(shift1, shift2, gain, floor_dbm, drifts=(0.0, 0.0, 0.0), levels_dbm=LEVELS_DBM):
    """The channel's IIP2, or the lower bound floor - FLOOR_MARGIN_DB where the floor can't resolve it."""
    for shift in (shift1, shift2, *drifts):
        if not math.isfinite(shift):
            raise measure.MeasureError("a shift or drift is not finite")
    if len(drifts) != 3:
        raise measure.MeasureError("a channel needs the drift of three windows")
    amplitude1, amplitude2 = (emf_amplitude(level) for level in levels_dbm)
    raw_dbm = iip2_dbm(gain, second_order(shift1, shift2, amplitude1, amplitude2))
    if shift1 == 0 or shift2 == 0:
        slope = math.nan
    else:
        slope = 20 * math.log10(abs(shift2 / shift1))
    slope_ok = shift1 * shift2 > 0 and abs(slope - SLOPE_DB) <= SLOPE_TOLERANCE_DB
    bound = floor_dbm - FLOOR_MARGIN_DB
    bounded = raw_dbm >= bound
    return Reading((shift1, shift2), tuple(drifts), gain, raw_dbm, bound if bounded else raw_dbm, bounded, slope, slope_ok)


def coefficients(shifts_by_channel, levels_dbm=LEVELS_DBM):
    """a2 of each channel from its shifts at the two levels."""
    amplitude1, amplitude2 = (emf_amplitude(level) for level in levels_dbm)
    return {channel: second_order(*pair, amplitude1, amplitude2) for channel, pair in shifts_by_channel.items()}


def through_model(reading, model_reading):
    """The figure that the model gives for a channel, under the transistors' floor, slope and settling rules.

    The model's shifts follow the square law by construction, so whether a channel is bounded by
    the floor, fails its slope check or has not settled is decided on the transistors' own shifts.
    """
    dbm = reading.dbm if reading.bounded else model_reading.raw_dbm
    return Reading(reading.shifts, reading.drifts, reading.gain, model_reading.raw_dbm, dbm, reading.bounded,
                   reading.slope_db, reading.slope_ok)


def worse(readings):
    """The name of the channel with the lower reported IIP2."""
    if not readings:
        raise measure.MeasureError("no channel to compare")
    return min(readings, key=lambda name: (readings[name].dbm, name))


def read_run_channel(time, value, schedule, gain, floor_dbm):
    """One channel's reading from its differential output over the blocker schedule."""
    pair, moved = shifts_and_drifts(time, value, schedule)
    return read_channel(*pair, gain, floor_dbm, moved)


def read_run(plot, schedule, gain, floor_dbm):
    """Each channel's reading from a transient plot of the blocker bench."""
    return {channel: read_run_channel(plot["time"], plot[f"v(out{channel}p)"] - plot[f"v(out{channel}n)"],
                                      schedule, gain, floor_dbm)
            for channel in ("i", "q")}
