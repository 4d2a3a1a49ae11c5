"""The compiled baseband model against its own equations: gain, Q sign, I/Q errors, poles, a2, input noise."""

import math
import subprocess

import numpy as np
import pytest

from koumix import blocks, iip2, measure, model, raw, spice

PARAMETERS = {"gm": 15e-3, "eta": 0.95, "rf": 5e3, "f0": 2e6, "q": 0.7}


def run(osdi, folder, sources, analysis, extra=None):
    values = " ".join(f"{name}={value:g}" for name, value in {**PARAMETERS, **(extra or {})}.items())
    deck = folder / "model.sp"
    deck.write_text("\n".join([
        "* model test", ".control", f"pre_osdi {osdi}", ".endc",
        f".model kmx koumix {values}", *sources, "nrx ei eq oi oq kmx",
        ".control", analysis, "write out.raw", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    return raw.read(folder / "out.raw")[-1]


def gain():
    return iip2.conversion_gain(PARAMETERS["gm"], PARAMETERS["rf"], PARAMETERS["eta"])


def test_dc_gain_is_the_gain_equation_and_q_is_the_negative_envelope_part(osdi, tmp_path):
    plot = run(osdi, tmp_path, ["vi ei 0 dc 0.01", "vq eq 0 dc 0.02"], "op")
    assert float(np.real(plot["v(oi)"][0])) == pytest.approx(0.01 * gain(), rel=1e-6)
    assert float(np.real(plot["v(oq)"][0])) == pytest.approx(-0.02 * gain(), rel=1e-6)


def test_poles_are_the_biquad_with_f0_and_q(osdi, tmp_path):
    plot = run(osdi, tmp_path, ["vi ei 0 dc 0 ac 1", "vq eq 0 dc 0"], "ac lin 3 1meg 3meg")
    frequency = np.real(plot["frequency"])
    expected = measure.biquad_magnitude(frequency, gain(), PARAMETERS["f0"], PARAMETERS["q"])
    assert np.abs(plot["v(oi)"]) == pytest.approx(expected, rel=1e-6)


def test_q_gain_and_phase_errors(osdi, tmp_path):
    plot = run(osdi, tmp_path, ["vi ei 0 dc 0", "vq eq 0 dc 0.01"], "op", {"gain_q": 1.0, "phase_q": 10.0})
    assert float(np.real(plot["v(oq)"][0])) == pytest.approx(-0.01 * gain() * 10 ** (1 / 20) * math.cos(math.radians(10)), rel=1e-6)
    plot = run(osdi, tmp_path, ["vi ei 0 dc 0.01", "vq eq 0 dc 0"], "op", {"gain_q": 1.0, "phase_q": 10.0})
    assert float(np.real(plot["v(oq)"][0])) == pytest.approx(-0.01 * gain() * 10 ** (1 / 20) * math.sin(math.radians(10)), rel=1e-6)


def test_second_order_term_is_a2_envelope_squared_over_two(osdi, tmp_path):
    a = 0.03
    plot = run(osdi, tmp_path, [f"vi ei 0 dc {a}", f"vq eq 0 dc {a}"], "op", {"a2i": 0.5, "a2q": 0.0})
    second = 0.5 * (2 * a * a) / 2
    assert float(np.real(plot["v(oi)"][0])) == pytest.approx(a * gain() + second, rel=1e-6)
    assert float(np.real(plot["v(oq)"][0])) == pytest.approx(-a * gain(), rel=1e-6)


def test_rf_above_the_lo_gives_q_leading_i_by_90_degrees_plus_the_phase_error(osdi, tmp_path):
    # RF above the LO turns the envelope as exp(+j w t): ei = cos, eq = sin
    sources = ["vi ei 0 dc 0 ac 1 0", "vq eq 0 dc 0 ac 1 -90"]
    plot = run(osdi, tmp_path, sources, "ac lin 1 1meg 1meg")
    assert measure.quadrature_phase_deg(plot["v(oi)"][0], plot["v(oq)"][0]) == pytest.approx(90, abs=1e-6)
    plot = run(osdi, tmp_path, sources, "ac lin 1 1meg 1meg", {"phase_q": 10.0})
    assert measure.quadrature_phase_deg(plot["v(oi)"][0], plot["v(oq)"][0]) == pytest.approx(100, abs=1e-6)


def output_density(frequency, en, fc):
    return measure.biquad_magnitude(frequency, gain(), PARAMETERS["f0"], PARAMETERS["q"]) ** 2 * en**2 * (1 + fc / frequency)


def test_output_noise_is_the_input_noise_through_the_gain_and_poles(osdi, tmp_path):
    noise = {"en": 2e-9, "fc": 1e5}
    found = model.noise(tmp_path, {**PARAMETERS, **noise}, [1e4, 1e6], osdi=osdi)
    for frequency in (1e4, 1e6):
        output, referred = found[frequency]
        assert output == pytest.approx(output_density(frequency, **noise), rel=1e-3)
        assert referred == pytest.approx(noise["en"] ** 2 * (1 + noise["fc"] / frequency), rel=1e-3)
    assert found[1e4][0] > found[1e6][0]


def test_doubled_input_noise_reads_6_db_higher(osdi, tmp_path):
    single = model.noise(tmp_path, {**PARAMETERS, "en": 1e-9, "fc": 1e4}, [1e6], osdi=osdi)[1e6][0]
    double = model.noise(tmp_path, {**PARAMETERS, "en": 2e-9, "fc": 1e4}, [1e6], osdi=osdi)[1e6][0]
    assert 10 * math.log10(double / single) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_i_and_q_noise_are_independent(osdi, tmp_path):
    # oi - oq is g H (noise_i + noise_q): twice one part's density if independent, four times if one source
    parameters = {**PARAMETERS, "en": 1e-9, "fc": 0.0}
    found = model.noise(tmp_path, parameters, [1e6], output="v(oi, oq)", osdi=osdi)
    assert found[1e6][0] == pytest.approx(2 * output_density(1e6, 1e-9, 0.0), rel=1e-3)
    found = model.noise(tmp_path, parameters, [1e6], output="v(oq)", osdi=osdi)
    assert found[1e6][0] == pytest.approx(output_density(1e6, 1e-9, 0.0), rel=1e-3)


def test_model_noise_figure_of_a_known_input_noise(osdi, tmp_path):
    kelvin = 300.0
    # input noise equal to both sidebands of the source doubles the noise factor, and a corner at f doubles the excess
    en = math.sqrt(2 * blocks.source_density(kelvin))
    for noise, factor in (({"en": en, "fc": 0.0}, 2.0), ({"en": en, "fc": 1e6}, 3.0), ({"en": en / 2, "fc": 0.0}, 1.25)):
        figure = model.noise_figure_db(tmp_path, {**PARAMETERS, **noise}, 1e6, kelvin, osdi=osdi)
        assert figure == pytest.approx(10 * math.log10(factor), abs=1e-4)


def test_model_noise_without_the_compiled_model_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        model.noise(tmp_path, {**PARAMETERS, "en": 1e-9}, [1e6], osdi=tmp_path / "absent.osdi")


def test_model_noise_with_an_unknown_parameter_fails(osdi, tmp_path):
    with pytest.raises(measure.MeasureError, match="no parameter"):
        model.noise(tmp_path, {**PARAMETERS, "noise": 1e-9}, [1e6], osdi=osdi)
