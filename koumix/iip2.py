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
# the project row iip2_floor holds the bench without mismatch to this reading. the schematic
# read +82 dBm, but the extracted core reads about +65 dBm, which can't resolve the +45 dBm stretch
FLOOR_DBM = 55.0
FLOOR_MARGIN_DB = 20.0
SLOPE_DB = 12.0
SLOPE_TOLERANCE_DB = 1.0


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
    """One channel: the raw IIP2, what is reported, and whether the floor bounds it."""

    shifts: tuple
    raw_dbm: float
    dbm: float
    bounded: bool
    slope_db: float
    slope_ok: bool

    def meets(self, bar_dbm):
        if self.bounded:
            return bar_dbm <= self.dbm
        return self.slope_ok and self.dbm >= bar_dbm


SCHEDULE = Schedule(reference=1.0e-6, window=100e-9, ramp=300e-9, settle=350e-9)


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


def window_mean(time, value, start, stop, period=1 / BEAT_HZ):
    """Mean over [start, stop) of the waveform as the simulator left it, piecewise linear between its points.

    The window must hold whole periods of the beat.
    """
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
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("waveform holds a value that is not finite")
    return float(np.trapezoid(values, points) / (stop - start))


def shifts(time, value, schedule):
    """DC shift at the two blocker levels against the reference window."""
    reference, first, second = (window_mean(time, value, *window, 1 / schedule.beat) for window in schedule.windows)
    return first - reference, second - reference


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


def read_channel(shift1, shift2, gain, floor_dbm, levels_dbm=LEVELS_DBM):
    """The channel's IIP2, or the lower bound floor - 20 dB where it reads closer to the floor than that."""
    for shift in (shift1, shift2):
        if not math.isfinite(shift):
            raise measure.MeasureError("a shift is not finite")
    amplitude1, amplitude2 = (emf_amplitude(level) for level in levels_dbm)
    raw_dbm = iip2_dbm(gain, second_order(shift1, shift2, amplitude1, amplitude2))
    if shift1 == 0 or shift2 == 0:
        slope = math.nan
    else:
        slope = 20 * math.log10(abs(shift2 / shift1))
    bound = floor_dbm - FLOOR_MARGIN_DB
    if raw_dbm >= bound:
        return Reading((shift1, shift2), raw_dbm, bound, True, slope, True)
    same_sign = shift1 * shift2 > 0
    slope_ok = same_sign and abs(slope - SLOPE_DB) <= SLOPE_TOLERANCE_DB
    return Reading((shift1, shift2), raw_dbm, raw_dbm, False, slope, slope_ok)


def coefficients(shifts_by_channel, levels_dbm=LEVELS_DBM):
    """a2 of each channel from its shifts at the two levels."""
    amplitude1, amplitude2 = (emf_amplitude(level) for level in levels_dbm)
    return {channel: second_order(*pair, amplitude1, amplitude2) for channel, pair in shifts_by_channel.items()}


def through_model(reading, model_reading):
    """The figure that the model gives for a channel, under the transistors' floor and slope rules.

    The model's shifts follow the square law by construction, so whether a channel is bounded by
    the floor or fails its slope check is decided on the transistors' own shifts.
    """
    dbm = reading.dbm if reading.bounded else model_reading.raw_dbm
    return Reading(reading.shifts, model_reading.raw_dbm, dbm, reading.bounded, reading.slope_db, reading.slope_ok)


def worse(readings):
    """The name of the channel with the lower reported IIP2."""
    if not readings:
        raise measure.MeasureError("no channel to compare")
    return min(readings, key=lambda name: (readings[name].dbm, name))


def read_run(plot, schedule, gain, floor_dbm):
    """Each channel's reading from a transient plot of the blocker bench."""
    readings = {}
    for channel in ("i", "q"):
        value = plot[f"v(out{channel}p)"] - plot[f"v(out{channel}n)"]
        shift1, shift2 = shifts(plot["time"], value, schedule)
        readings[channel] = read_channel(shift1, shift2, gain, floor_dbm)
    return readings
