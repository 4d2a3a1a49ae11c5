"""The mismatch benches' figures through the compiled model, against the closed-form equations."""

import math

import numpy as np
import pytest

from koumix import iip2, measure, model

PARAMETERS = {"gm": 15.6e-3, "eta": 0.93, "rf": 5e3, "f0": 2e6, "q": 0.7}
GAIN = iip2.conversion_gain(PARAMETERS["gm"], PARAMETERS["rf"], PARAMETERS["eta"])
AMPLITUDES = [iip2.emf_amplitude(level) for level in iip2.LEVELS_DBM]


def exact_image_rejection_db(gain_db, phase_deg):
    ratio = 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    return 10 * math.log10(abs(1 + ratio) ** 2 / abs(1 - ratio) ** 2)


def test_image_rejection_of_known_errors(osdi, tmp_path):
    errors = {"gain_q": 0.1, "phase_q": 1.0}
    found = model.image_rejection_db(tmp_path, {**PARAMETERS, **errors}, 1e6, osdi)
    assert found == pytest.approx(exact_image_rejection_db(0.1, 1.0), abs=1e-3)
    assert found == pytest.approx(39.6, abs=0.05)


def test_doubled_errors_read_6_db_lower_and_sign_does_not_matter(osdi, tmp_path):
    single = model.image_rejection_db(tmp_path, {"gain_q": 0.2, "phase_q": 0.0}, 1e6, osdi)
    double = model.image_rejection_db(tmp_path, {"gain_q": 0.4, "phase_q": 0.0}, 1e6, osdi)
    assert single - double == pytest.approx(6.0, abs=0.05)
    negative = model.image_rejection_db(tmp_path, {"gain_q": 0.0, "phase_q": -1.0}, 1e6, osdi)
    positive = model.image_rejection_db(tmp_path, {"gain_q": 0.0, "phase_q": 1.0}, 1e6, osdi)
    assert negative == pytest.approx(positive, abs=1e-6)


def test_the_model_reads_the_equation_of_an_image_sample(osdi, tmp_path):
    # Q over I as the image equation leaves it for a sample: 0.3 dB and 2 degrees past quadrature
    in_phase = 0.45 + 0.02j
    quadrature = 1j * in_phase * 10 ** (0.3 / 20) * np.exp(1j * math.radians(2.0))
    errors = {"gain_q": 20 * math.log10(abs(quadrature / in_phase)),
              "phase_q": math.degrees(np.angle(quadrature / in_phase)) - 90}
    found = model.image_rejection_db(tmp_path, errors, 1e6, osdi)
    assert found == pytest.approx(measure.image_rejection_db(in_phase, quadrature), abs=1e-3)


def test_model_dc_gain_is_the_gain_equation(osdi, tmp_path):
    gains = model.dc_gain(tmp_path, {**PARAMETERS, "gain_q": 1.0}, osdi)
    assert gains["i"] == pytest.approx(GAIN, rel=1e-6)
    assert gains["q"] == pytest.approx(GAIN * 10 ** (1 / 20), rel=1e-6)


def synthetic_shifts(dbm, offset=0.0):
    """Shifts at the bench's two levels of a channel whose IIP2 is dbm, with a common error."""
    a2 = GAIN / iip2.emf_amplitude(dbm)
    return tuple(offset + a2 * amplitude**2 / 2 for amplitude in AMPLITUDES)


def test_one_dc_shift_gives_the_same_iip2_in_the_measurement_and_the_model(osdi, tmp_path):
    shifts = {"i": synthetic_shifts(40.0, offset=3e-6), "q": synthetic_shifts(47.0, offset=-2e-6)}
    second = iip2.coefficients(shifts)
    gains = model.dc_gain(tmp_path, PARAMETERS, osdi)
    modelled = model.blocker_shifts(tmp_path, {**PARAMETERS, "a2i": second["i"], "a2q": second["q"]}, osdi=osdi)
    for channel, expected in (("i", 40.0), ("q", 47.0)):
        measured = iip2.read_channel(*shifts[channel], gains[channel], 80.0)
        through = iip2.read_channel(*modelled[channel], gains[channel], 80.0)
        assert measured.raw_dbm == pytest.approx(expected, abs=1e-6)
        assert through.raw_dbm == pytest.approx(expected, abs=0.01)


def test_doubled_a2_reads_6_db_lower_through_the_model(osdi, tmp_path):
    a2 = GAIN / iip2.emf_amplitude(42.0)
    modelled = model.blocker_shifts(tmp_path, {**PARAMETERS, "a2i": a2, "a2q": -2 * a2}, osdi=osdi)
    gains = model.dc_gain(tmp_path, PARAMETERS, osdi)
    single = iip2.read_channel(*modelled["i"], gains["i"], 80.0)
    double = iip2.read_channel(*modelled["q"], gains["q"], 80.0)
    assert single.raw_dbm == pytest.approx(42.0, abs=0.01)
    assert single.raw_dbm - double.raw_dbm == pytest.approx(20 * math.log10(2), abs=0.01)
    assert modelled["q"][0] < 0 < modelled["i"][0]


def test_the_model_keeps_the_transistors_floor_and_slope_rules():
    shifts = synthetic_shifts(40.0)
    transistor = iip2.read_channel(shifts[0], -shifts[1], GAIN, 80.0)
    through = iip2.read_channel(*shifts, GAIN, 80.0)
    combined = iip2.through_model(transistor, through)
    assert not combined.slope_ok and not combined.meets(35.0)
    assert combined.dbm == pytest.approx(40.0, abs=1e-6)

    bounded = iip2.read_channel(*synthetic_shifts(70.0), GAIN, 80.0)
    combined = iip2.through_model(bounded, iip2.read_channel(*synthetic_shifts(71.0), GAIN, 80.0))
    assert combined.bounded and combined.dbm == 80.0 - iip2.FLOOR_MARGIN_DB
    assert combined.raw_dbm == pytest.approx(71.0, abs=1e-6)

    unsettled = iip2.read_channel(*synthetic_shifts(70.0), GAIN, 80.0, (0.0, 0.0, 1e-3))
    combined = iip2.through_model(unsettled, iip2.read_channel(*synthetic_shifts(71.0), GAIN, 80.0))
    assert combined.drifts == (0.0, 0.0, 1e-3) and not combined.meets(35.0)


def test_missing_model_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        model.dc_gain(tmp_path, PARAMETERS, tmp_path / "none.osdi")


def test_unknown_or_unreadable_parameter_fails(osdi, tmp_path):
    with pytest.raises(measure.MeasureError, match="no parameter"):
        model.dc_gain(tmp_path, {**PARAMETERS, "gain": 30.0}, osdi)
    with pytest.raises(measure.MeasureError, match="not finite"):
        model.dc_gain(tmp_path, {**PARAMETERS, "a2i": math.nan}, osdi)
