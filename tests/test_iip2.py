import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from koumix import iip2, measure, raw

CASES = Path(__file__).parent / "cases"
GAIN = 31.6
FLOOR = 65.0
SCHEDULE = iip2.SCHEDULE
# the schedule that the synthetic raw file in tests/cases was written for
CASE_SCHEDULE = iip2.Schedule(reference=0.35e-6, window=100e-9, ramp=250e-9, settle=300e-9)
AMPLITUDES = [iip2.emf_amplitude(level) for level in iip2.LEVELS_DBM]


def coefficient(dbm, gain=GAIN):
    return gain / iip2.emf_amplitude(dbm)


def level_shifts(dbm, gain=GAIN):
    a2 = coefficient(dbm, gain)
    return tuple(a2 * amplitude**2 / 2 for amplitude in AMPLITUDES)


def floor_error(floor_dbm=FLOOR):
    """Errors of opposite sign at the two levels that alone read exactly floor_dbm."""
    size = coefficient(floor_dbm) * (AMPLITUDES[1] ** 2 - AMPLITUDES[0] ** 2) / 4
    return -size, size


def stepped(shift1, shift2, offset=0.3e-3, step=0.5e-9):
    """A differential output at offset, stepping to each level's shift between the windows."""
    time = np.arange(0, SCHEDULE.stop + step / 2, step)
    value = np.full_like(time, offset)
    rise1, rise2 = SCHEDULE.rises
    value[time >= rise1 + SCHEDULE.ramp / 2] += shift1
    value[time >= rise2 + SCHEDULE.ramp / 2] += shift2 - shift1
    return time, value


def test_known_shift_through_measurement_and_equation():
    shift1, shift2 = level_shifts(35.0)
    assert shift1 == pytest.approx(79.5e-6, rel=2e-3)
    assert shift2 == pytest.approx(316.4e-6, rel=2e-3)
    time, value = stepped(shift1, shift2)
    measured = iip2.shifts(time, value, SCHEDULE)
    assert measured == pytest.approx((shift1, shift2), rel=1e-6)
    reading = iip2.read_channel(*measured, GAIN, 65.0)
    assert reading.raw_dbm == pytest.approx(35.0, abs=1e-3)
    assert not reading.bounded
    assert reading.slope_db == pytest.approx(12.0, abs=0.05)
    assert reading.slope_ok


def test_equation_by_hand():
    amplitude = math.sqrt(8 * 100 * 1e-3 * 10**3.5)
    assert iip2.emf_amplitude(35.0) == pytest.approx(amplitude, rel=1e-12)
    assert iip2.emf_amplitude(-35.0) == pytest.approx(15.905e-3, rel=1e-4)
    assert iip2.iip2_dbm(GAIN, GAIN / amplitude) == pytest.approx(35.0, abs=1e-9)
    assert iip2.iip2_dbm(GAIN, -GAIN / amplitude) == pytest.approx(35.0, abs=1e-9)
    assert iip2.iip2_dbm(GAIN, 0.0) == math.inf


def test_conversion_gain_equation():
    gain = iip2.conversion_gain(15.6e-3, 5000.0)
    assert 20 * math.log10(gain) == pytest.approx(29.99, abs=0.01)
    assert iip2.conversion_gain(31.2e-3, 5000.0) == pytest.approx(2 * gain, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        iip2.conversion_gain(15.6e-3, 5000.0, eta=0.0)


def test_doubled_shift_reads_6_db_lower():
    shift1, shift2 = level_shifts(30.0)
    single = iip2.read_channel(shift1, shift2, GAIN, FLOOR)
    double = iip2.read_channel(2 * shift1, 2 * shift2, GAIN, FLOOR)
    assert single.dbm - double.dbm == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_channel_over_floor_sized_error_passes():
    error1, error2 = floor_error()
    assert iip2.read_channel(error1, error2, GAIN, FLOOR).raw_dbm == pytest.approx(FLOOR, abs=1e-6)
    shift1, shift2 = level_shifts(60.0)
    reading = iip2.read_channel(shift1 + error1, shift2 + error2, GAIN, FLOOR)
    assert reading.bounded
    assert reading.dbm == FLOOR - iip2.FLOOR_MARGIN_DB
    assert reading.meets(35.0)
    assert reading.meets(FLOOR - iip2.FLOOR_MARGIN_DB - iip2.BOUND_CLEARANCE_DB)
    assert not reading.meets(FLOOR - iip2.FLOOR_MARGIN_DB - iip2.BOUND_CLEARANCE_DB + 0.5)


def test_bound_must_clear_the_bar_by_6_db():
    shift1, shift2 = level_shifts(70.0)
    reading = iip2.read_channel(shift1, shift2, GAIN, 55.0)
    assert reading.bounded and reading.dbm == 41.0
    assert reading.meets(35.0)
    assert not reading.meets(35.5)
    assert not reading.meets(45.0)


def test_channel_far_under_the_floor_is_read_within_1_db():
    error1, error2 = floor_error()
    shift1, shift2 = level_shifts(FLOOR - 20)
    for sign in (1, -1):
        reading = iip2.read_channel(shift1 + sign * error1, shift2 + sign * error2, GAIN, FLOOR)
        assert reading.raw_dbm == pytest.approx(FLOOR - 20, abs=1.0)


@pytest.mark.parametrize("kind", ["common", "linear"])
def test_linear_residue_does_not_fail_a_sample(kind):
    shift1, shift2 = level_shifts(55.0)
    if kind == "common":
        residue1 = residue2 = 0.3 * shift1
    else:
        residue1 = 0.3 * shift1
        residue2 = residue1 * AMPLITUDES[1] / AMPLITUDES[0]
    reading = iip2.read_channel(shift1 + residue1, shift2 + residue2, GAIN, FLOOR)
    assert reading.meets(35.0)
    assert reading.raw_dbm > FLOOR - 20


def test_loud_channel_must_grow_12_db():
    shift1, shift2 = level_shifts(25.0)
    assert iip2.read_channel(shift1, shift2, GAIN, FLOOR).slope_ok
    assert not iip2.read_channel(shift1, 2 * shift1, GAIN, FLOOR).slope_ok
    assert not iip2.read_channel(-shift1, shift2, GAIN, FLOOR).slope_ok
    flat = iip2.read_channel(shift1, 2 * shift1, GAIN, FLOOR)
    assert not flat.bounded and not flat.meets(flat.dbm - 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_bar_edge_both_ways(sign):
    shift1, shift2 = level_shifts(30.0)
    reading = iip2.read_channel(sign * shift1, sign * shift2, GAIN, FLOOR)
    assert reading.dbm == pytest.approx(30.0, abs=1e-9)
    assert reading.meets(29.99)
    assert not reading.meets(30.01)
    quiet = iip2.read_channel(*level_shifts(50.0), GAIN, FLOOR)
    assert not quiet.bounded
    assert quiet.meets(49.99)
    assert not quiet.meets(50.01)


def test_worse_channel_in_both_orders():
    low = iip2.read_channel(*level_shifts(28.0), GAIN, FLOOR)
    high = iip2.read_channel(*level_shifts(33.0), GAIN, FLOOR)
    for readings in ({"i": low, "q": high}, {"i": high, "q": low}):
        name = iip2.worse(readings)
        assert readings[name].dbm == pytest.approx(28.0, abs=1e-9)
    assert iip2.worse({"i": low, "q": high}) == "i"
    assert iip2.worse({"i": high, "q": low}) == "q"


def test_window_must_hold_whole_beat_periods():
    time, value = stepped(10e-6, 40e-6)
    with pytest.raises(measure.MeasureError, match="whole number"):
        iip2.window_mean(time, value, 0.4e-6, 0.475e-6)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        iip2.window_mean(time, value, SCHEDULE.stop, SCHEDULE.stop + 50e-9)


def test_beat_averages_out_over_whole_periods():
    time = np.arange(0, 1e-6, 0.02e-9)
    value = 7e-6 + 5e-3 * np.cos(2 * np.pi * iip2.BEAT_HZ * time + 0.7)
    assert iip2.window_mean(time, value, 0.3e-6, 0.4e-6) == pytest.approx(7e-6, abs=0.05e-6)


def biquad_run(blocker_phase, step_on=False):
    """A 2 MHz, Q 0.707 biquad driven by the beat and by the second-order term, on the bench's schedule.

    The beat is scaled so that a blocker switched on at once at -35 dBm rings with 70 mV, and the
    second-order term is 14 uV at -35 dBm.
    """
    corner = 2 * math.pi * 1.98e6
    biquad = signal.lti([corner**2], [1, corner / 0.7071, corner**2])
    assert 1 / (0.7071 * corner) == pytest.approx(114e-9, rel=0.01)
    step = 0.25e-9
    time = np.arange(0, SCHEDULE.stop + step / 2, step)
    beat = np.cos(2 * np.pi * iip2.BEAT_HZ * time + blocker_phase)

    onset = (time >= 0.2e-6).astype(float)
    _, switched, _ = signal.lsim(biquad, onset * np.cos(2 * np.pi * iip2.BEAT_HZ * (time - 0.2e-6) + math.pi / 2), time)
    scale = 70e-3 / np.max(np.abs(switched))

    level1, level2 = AMPLITUDES
    rise1, rise2 = SCHEDULE.rises
    if step_on:
        envelope = np.where(time >= rise1, level1, 0.0) + np.where(time >= rise2, level2 - level1, 0.0)
    else:
        ramp1 = np.clip((time - rise1) / SCHEDULE.ramp, 0, 1)
        ramp2 = np.clip((time - rise2) / SCHEDULE.ramp, 0, 1)
        envelope = level1 * (1 - np.cos(np.pi * ramp1)) / 2 + (level2 - level1) * (1 - np.cos(np.pi * ramp2)) / 2
    a2 = 2 * 14e-6 / level1**2
    drive = scale / level1 * envelope * beat + a2 * envelope**2 / 2
    _, output, _ = signal.lsim(biquad, drive, time)
    return time, output, a2


@pytest.mark.parametrize("phase", [0.0, 0.9, 2.1, 4.0])
def test_ring_of_the_blocker_reads_correctly(phase):
    time, output, a2 = biquad_run(phase)
    shift1, shift2 = iip2.shifts(time, output, SCHEDULE)
    # the raised-cosine ramp's ring leaves up to 3 uV in both shifts alike, which a2 takes out
    assert shift1 == pytest.approx(14e-6, abs=3e-6)
    assert shift2 == pytest.approx(14e-6 * (AMPLITUDES[1] / AMPLITUDES[0]) ** 2, abs=3e-6)
    reading = iip2.read_channel(shift1, shift2, GAIN, 200.0, iip2.drifts(time, output, SCHEDULE))
    assert reading.raw_dbm == pytest.approx(iip2.iip2_dbm(GAIN, a2), abs=0.05)
    assert reading.settled(35.0)


def test_ring_without_the_ramp_is_refused_or_read_right():
    worst, refused = 0.0, 0
    for phase in (0.0, 0.9, 2.1, 4.0):
        time, output, a2 = biquad_run(phase, step_on=True)
        shifts = iip2.shifts(time, output, SCHEDULE)
        worst = max(worst, abs(shifts[0] - 14e-6))
        reading = iip2.read_channel(*shifts, GAIN, 200.0, iip2.drifts(time, output, SCHEDULE))
        if reading.settled(35.0):
            assert reading.raw_dbm == pytest.approx(iip2.iip2_dbm(GAIN, a2), abs=0.3)
        else:
            refused += 1
    assert worst > 10e-6 and refused


def test_schedule_keeps_the_beat_phase():
    with pytest.raises(measure.MeasureError, match="beat periods"):
        iip2.Schedule(reference=0.35e-6, window=100e-9, ramp=240e-9, settle=400e-9)
    with pytest.raises(measure.MeasureError, match="beat periods"):
        iip2.Schedule(reference=0.35e-6, window=75e-9, ramp=250e-9, settle=400e-9)


def case_plot():
    return raw.last(CASES / "iip2_blocker.raw", "transient")


def test_case_file_reads():
    readings = iip2.read_run(case_plot(), CASE_SCHEDULE, GAIN, FLOOR)
    assert readings["i"].dbm == pytest.approx(30.0, abs=0.01)
    assert not readings["q"].bounded and readings["q"].dbm == pytest.approx(50.0, abs=0.01)
    assert iip2.worse(readings) == "i"
    coarse = iip2.read_run(case_plot(), CASE_SCHEDULE, GAIN, 60.0)
    assert coarse["q"].bounded and coarse["q"].dbm == 60.0 - iip2.FLOOR_MARGIN_DB


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.last(tmp_path / "blocker.raw", "transient")


def test_truncated_raw_fails(tmp_path):
    blob = (CASES / "iip2_blocker.raw").read_bytes()
    path = tmp_path / "blocker.raw"
    path.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(raw.RawError):
        raw.last(path, "transient")


def test_garbled_raw_fails(tmp_path):
    lines = (CASES / "iip2_blocker.raw").read_text().splitlines()
    first = lines.index("Values:") + 2
    lines[first] = "\t4.2x06e-01"
    path = tmp_path / "blocker.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        raw.last(path, "transient")


def test_run_that_stops_early_fails():
    plot = case_plot()
    inside = plot["time"] < CASE_SCHEDULE.windows[2][0] + 20e-9
    short = raw.Plot(plot.title, plot.name, False, plot.names, {name: data[inside] for name, data in plot.data.items()})
    with pytest.raises(measure.MeasureError, match="outside the run"):
        iip2.read_run(short, CASE_SCHEDULE, GAIN, FLOOR)


def test_missing_output_fails():
    plot = case_plot()
    data = {name: values for name, values in plot.data.items() if name != "v(outqn)"}
    partial = raw.Plot(plot.title, plot.name, False, [name for name in plot.names if name != "v(outqn)"], data)
    with pytest.raises(raw.RawError):
        iip2.read_run(partial, CASE_SCHEDULE, GAIN, FLOOR)


def bench_module():
    path = Path(__file__).parent.parent / "bench" / "mc_iip2.py"
    spec = importlib.util.spec_from_file_location("mc_iip2_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("text", [None, "", "abc", "nan", "inf"])
def test_missing_or_unreadable_bar_fails(monkeypatch, text):
    bench = bench_module()
    if text is None:
        monkeypatch.delenv("SIGNOFF_IIP2_BAR_DBM", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_IIP2_BAR_DBM", text)
    with pytest.raises(RuntimeError):
        bench.bar("SIGNOFF_IIP2_BAR_DBM")


def test_bar_is_read_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IIP2_STRETCH_DBM", "45")
    assert bench_module().bar("SIGNOFF_IIP2_STRETCH_DBM") == 45.0


def settling_run(dbm, tail, tau=150e-9, step=0.05e-9):
    """Shifts of a channel at dbm whose DC part still settles after each ramp, with tail times its step."""
    shift1, shift2 = level_shifts(dbm)
    time = np.arange(0, SCHEDULE.stop + step / 2, step)
    value = np.zeros_like(time)
    for rise, size in zip(SCHEDULE.rises, (shift1, shift2 - shift1)):
        after = time - (rise + SCHEDULE.ramp)
        value += np.where(after >= 0, size * (1 + tail * np.exp(-np.clip(after, 0, None) / tau)), 0.0)
    value += 5e-3 * np.cos(2 * np.pi * iip2.BEAT_HZ * time + 0.4)
    return time, value


def old_reading(time, value, dbm=33.0):
    means = [iip2.window_mean(time, value, *window) for window in SCHEDULE.windows]
    return iip2.read_channel(means[1] - means[0], means[2] - means[0], GAIN, 55.0)


def test_settling_shift_read_high_is_refused():
    # a tail that the old window means read 1.8 dB high, as a failing sample's -29 dBm shift did
    growth = 10 ** ((33.0 - old_reading(*settling_run(33.0, 1.0)).raw_dbm) / 20) - 1
    tail = (10 ** (1.8 / 20) - 1) / growth
    time, value = settling_run(33.0, tail)
    assert old_reading(time, value).raw_dbm == pytest.approx(33.0 - 1.8, abs=0.05)
    reading = iip2.read_run_channel(time, value, SCHEDULE, GAIN, 55.0)
    settled_error = abs(reading.raw_dbm - 33.0)
    assert not reading.settled(35.0) or settled_error <= 0.3
    assert not reading.meets(33.0 - 1.8)


def test_settled_channel_reads_its_drift_as_zero():
    time, value = settling_run(33.0, 0.0)
    reading = iip2.read_run_channel(time, value, SCHEDULE, GAIN, 55.0)
    assert max(abs(drift) for drift in reading.drifts) < 0.05e-6
    assert reading.raw_dbm == pytest.approx(33.0, abs=0.01)
    assert reading.settled(35.0) and reading.settled(45.0)


def test_drift_limit_scales_with_the_bar():
    limit = iip2.drift_limit(GAIN, 35.0)
    shift1, shift2 = level_shifts(35.0)
    assert limit == pytest.approx(iip2.DRIFT_SHARE * (shift2 - shift1), rel=1e-9)
    assert iip2.drift_limit(GAIN, 45.0) == pytest.approx(limit / 10 ** 0.5, rel=1e-9)


def test_changing_beat_envelope_is_not_a_shift():
    time = np.arange(0, 1e-6, 0.02e-9)
    envelope = 5e-3 * (1 + 0.03 * (time - 0.3e-6) / 100e-9)
    value = 7e-6 + envelope * np.sin(2 * np.pi * iip2.BEAT_HZ * time)
    mean = iip2.window_mean(time, value, 0.3e-6, 0.4e-6)
    level, drift = iip2.window_fit(time, value, 0.3e-6, 0.4e-6)
    assert abs(mean - 7e-6) > 5e-6
    assert level == pytest.approx(7e-6, abs=0.05e-6)
    assert drift == pytest.approx(0.0, abs=0.05e-6)


def test_raw_35_1_dbm_with_a_10_7_db_slope_fails_the_bar():
    target = coefficient(35.1) * (AMPLITUDES[1] ** 2 - AMPLITUDES[0] ** 2) / 2
    ratio = 10 ** (10.7 / 20)
    shift1 = target / (ratio - 1)
    reading = iip2.read_channel(shift1, ratio * shift1, GAIN, 55.0)
    assert reading.raw_dbm == pytest.approx(35.1, abs=1e-6)
    assert reading.slope_db == pytest.approx(10.7, abs=1e-6)
    assert not reading.bounded
    assert not reading.meets(35.0)


def test_clean_channel_at_38_dbm_over_the_floor_error_passes():
    # the run without mismatch showed a shift nearly the same at both levels; one that alone reads
    # the floor's +55 dBm at -35 dBm is added to both
    offset = coefficient(55.0) * AMPLITUDES[0] ** 2 / 2
    shift1, shift2 = level_shifts(38.0)
    reading = iip2.read_channel(shift1 + offset, shift2 + offset, GAIN, 55.0)
    assert reading.raw_dbm == pytest.approx(38.0, abs=1e-6)
    assert reading.slope_ok
    assert reading.meets(35.0)
    assert iip2.single_level_dbm(offset, GAIN, iip2.LEVELS_DBM[0]) == pytest.approx(55.0, abs=1e-6)


def test_unsettled_channel_is_never_a_bound():
    shift1, shift2 = level_shifts(70.0)
    limit = iip2.drift_limit(GAIN, 35.0)
    reading = iip2.read_channel(shift1, shift2, GAIN, 55.0, (0.0, 0.0, 1.5 * limit))
    assert reading.bounded
    assert not reading.meets(35.0)
    assert iip2.read_channel(shift1, shift2, GAIN, 55.0, (0.0, 0.0, 0.5 * limit)).meets(35.0)


def test_channel_near_a_bar_needs_its_slope():
    shift1, shift2 = level_shifts(42.0)
    skewed = iip2.read_channel(shift1, 2 * shift2, GAIN, 55.0)
    assert not skewed.slope_ok
    assert not skewed.meets(35.0)
    far = iip2.read_channel(*level_shifts(47.0), GAIN, 55.0)
    assert far.bounded and far.meets(35.0)
