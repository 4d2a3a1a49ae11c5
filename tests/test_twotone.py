import math

import numpy as np
import pytest

from koumix import iip2, measure, twotone

GAIN = 30.0
IIP2_DBM = 40.0
LOWER, UPPER = twotone.TONES_HZ


def irregular_time(stop=twotone.STOP, seed=1):
    steps = np.random.default_rng(seed).uniform(5e-12, 25e-12, int(stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def output(time, tones=5e-3, im2=80e-6, offset=3e-3, residue=2e-3):
    """Two tones, their IM2, a DC offset and an LO residue, as a channel's differential output."""
    return (offset
            + tones * np.cos(2 * np.pi * LOWER * time + 0.3)
            + tones * np.cos(2 * np.pi * UPPER * time - 1.1)
            + im2 * np.cos(2 * np.pi * twotone.IM2_HZ * time + 2.0)
            + residue * np.sin(2 * np.pi * iip2.LO_HZ * time))


def im2_for(level):
    """IM2 output amplitude of a receiver of gain GAIN whose two-tone IIP2 is IIP2_DBM."""
    amplitude = iip2.emf_amplitude(level)
    return GAIN * amplitude**2 / iip2.emf_amplitude(IIP2_DBM)


def test_known_tones_and_im2_read_back():
    time = irregular_time()
    found = twotone.phasors(time, output(time))
    assert measure.gain_db(found[twotone.IM2_HZ], 80e-6) == pytest.approx(0, abs=0.01)
    assert measure.gain_db(found[LOWER], 5e-3) == pytest.approx(0, abs=0.01)
    assert measure.gain_db(found[UPPER], 5e-3) == pytest.approx(0, abs=0.01)
    assert np.angle(found[twotone.IM2_HZ]) == pytest.approx(2.0, abs=1e-3)


def test_steady_output_reads_steady():
    time = irregular_time()
    value = output(time)
    for change in twotone.halves(time, value).values():
        assert change == pytest.approx(0, abs=0.01)
    for change in twotone.spread(time, value).values():
        assert change == pytest.approx(0, abs=0.01)


def test_fit_over_half_the_window_reads_the_tones():
    time = irregular_time()
    found = twotone.fitted(time, output(time), (1.5e-6, 2.0e-6))
    assert measure.gain_db(found[LOWER], 5e-3) == pytest.approx(0, abs=0.01)
    assert measure.gain_db(found[UPPER], 5e-3) == pytest.approx(0, abs=0.01)
    assert np.angle(found[UPPER]) == pytest.approx(-1.1, abs=1e-3)


def test_halves_see_a_growing_tone():
    time = irregular_time()
    value = output(time) + 1e-3 * (time - 1e-6) / 1e-6 * np.cos(2 * np.pi * LOWER * time + 0.3)
    changes = twotone.halves(time, value)
    assert changes[LOWER] == pytest.approx(20 * math.log10(5.75 / 5.25), abs=0.01)


def test_spread_sees_an_im2_that_settles():
    time = irregular_time()
    settling = 40e-6 * np.exp(-(time - 0.6e-6) / 0.3e-6) * (time > 0.6e-6)
    found = twotone.spread(time, output(time) + settling)
    assert found[twotone.IM2_HZ] > 0.1
    assert found[LOWER] == pytest.approx(0, abs=0.01)


def test_second_order_im2_reads_12_db_and_the_iip2():
    time = irregular_time()
    low, high = (abs(twotone.phasors(time, output(time, im2=im2_for(level)))[twotone.IM2_HZ])
                 for level in iip2.LEVELS_DBM)
    assert twotone.slope_db(low, high) == pytest.approx(12.0, abs=0.01)
    for level, amplitude in zip(iip2.LEVELS_DBM, (low, high)):
        assert twotone.iip2_dbm(level, amplitude, GAIN) == pytest.approx(IIP2_DBM, abs=0.01)


def test_iip2_by_hand():
    # -35 dBm tones with IM2 at -115 dBm referred to the input: 2 * -35 + 115
    referred = iip2.emf_amplitude(-115.0)
    assert twotone.iip2_dbm(-35.0, referred * GAIN, GAIN) == pytest.approx(45.0, abs=1e-9)


def test_gain_at_1_mhz():
    # a butterworth low-pass an octave below f0 reads 1 / sqrt(1 + 1/16)
    assert twotone.lowpass_gain(GAIN, 1e6, 2e6, 1 / math.sqrt(2)) == pytest.approx(GAIN * 0.970143, rel=1e-6)
    assert twotone.lowpass_gain(GAIN, 2e6, 2e6, 0.7) == pytest.approx(GAIN * 0.7, rel=1e-12)
    assert 20 * math.log10(twotone.lowpass_gain(10 ** (29.8477 / 20), 1e6, 2.0197e6, 0.699)) == pytest.approx(29.5475, abs=1e-3)


def test_window_outside_the_run_fails():
    time = irregular_time()
    with pytest.raises(measure.MeasureError, match="outside the run"):
        twotone.phasors(time, output(time), window=(1.5e-6, 2.5e-6))


def test_truncated_waveform_fails():
    time = irregular_time(stop=1.5e-6)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        twotone.phasors(time, output(time))


def test_unequal_lengths_fail():
    time = irregular_time()
    with pytest.raises(measure.MeasureError, match="unequal lengths"):
        twotone.phasors(time, output(time)[:-1])


def test_not_a_number_fails():
    time = irregular_time()
    value = output(time)
    value[len(value) // 2] = math.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        twotone.phasors(time, value)


def test_window_of_partial_periods_fails():
    time = irregular_time()
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        twotone.phasors(time, output(time), window=(1.0e-6, 1.9e-6))


@pytest.mark.parametrize("gain", [0.0, -GAIN, math.nan])
def test_bad_gain_fails(gain):
    with pytest.raises(measure.MeasureError, match="gain"):
        twotone.iip2_dbm(-35.0, 80e-6, gain)
    with pytest.raises(measure.MeasureError, match="DC gain"):
        twotone.lowpass_gain(gain, 1e6, 2e6, 0.7)


def test_bad_im2_fails():
    with pytest.raises(measure.MeasureError):
        twotone.iip2_dbm(-35.0, 0.0, GAIN)
    with pytest.raises(measure.MeasureError):
        twotone.slope_db(0.0, 80e-6)
