import math

import numpy as np
import pytest

from koumix import measure

WINDOW = 2e-6
STEP = 1e-9


def grid():
    return np.arange(0, WINDOW, STEP)


def quadrature_pair(frequency, amplitude=1.0, image_db=None, phase=0.3):
    """I and Q of a correct receiver (Q leads I), plus an image tone image_db below the wanted one."""
    time = grid()
    angle = 2 * np.pi * frequency * time + phase
    in_phase = amplitude * np.cos(angle)
    quadrature = -amplitude * np.sin(angle)
    if image_db is not None:
        small = amplitude * 10 ** (-image_db / 20)
        in_phase = in_phase + small * np.cos(angle + 1.0)
        quadrature = quadrature + small * np.sin(angle + 1.0)
    return time, in_phase, quadrature


def test_phasor_amplitude_and_phase():
    time = grid()
    value = 0.25 * np.cos(2 * np.pi * 1e6 * time - 0.5) + 0.1 * np.cos(2 * np.pi * 1.5e6 * time) + 0.3
    found = measure.phasor(time, value, 1e6)
    assert abs(found) == pytest.approx(0.25, rel=1e-6)
    assert np.angle(found) == pytest.approx(-0.5, abs=1e-6)


def test_phasor_rejects_partial_period():
    time = np.arange(0, 1.3e-6, STEP)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.phasor(time, np.cos(2 * np.pi * 1e6 * time), 1e6)


def test_gain_catches_a_doubled_output():
    assert measure.gain_db(31.6, 1.0) == pytest.approx(29.993, abs=1e-3)
    assert measure.gain_db(63.2, 1.0) - measure.gain_db(31.6, 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_quadrature_phase_sign():
    time, in_phase, quadrature = quadrature_pair(1e6)
    i_tone, q_tone = measure.phasor(time, in_phase, 1e6), measure.phasor(time, quadrature, 1e6)
    assert measure.quadrature_phase_deg(i_tone, q_tone) == pytest.approx(90.0, abs=1e-6)
    assert measure.quadrature_phase_deg(q_tone, i_tone) == pytest.approx(-90.0, abs=1e-6)


def test_image_rejection_sign_and_size():
    time, in_phase, quadrature = quadrature_pair(1e6, image_db=40)
    i_tone, q_tone = measure.phasor(time, in_phase, 1e6), measure.phasor(time, quadrature, 1e6)
    assert measure.image_rejection_db(i_tone, q_tone) == pytest.approx(40.0, abs=1e-6)
    assert measure.image_rejection_db(q_tone, i_tone) == pytest.approx(-40.0, abs=1e-6)


def test_image_rejection_from_gain_and_phase_error():
    error, theta = 10 ** (0.1 / 20) - 1, math.radians(1.0)
    i_tone, q_tone = 1.0, (1 + error) * np.exp(1j * (np.pi / 2 + theta))
    expected = 10 * math.log10(4 / (error**2 + theta**2))
    assert measure.image_rejection_db(i_tone, q_tone) == pytest.approx(expected, abs=0.05)


def test_image_rejection_without_wanted_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.image_rejection_db(1.0, -1j)


def test_biquad_fit_finds_corner():
    tones = [0.5e6 * step for step in range(1, 7)]
    magnitude = measure.biquad_magnitude(tones, 5000.0, 1.98e6, 0.7071)
    peak, corner, quality = measure.biquad_fit(tones, magnitude)
    assert peak == pytest.approx(5000.0, rel=1e-6)
    assert measure.corner_frequency(corner, quality) == pytest.approx(1.98e6, rel=1e-4)


def test_corner_frequency_of_other_q():
    corner = measure.corner_frequency(1e6, 0.5)
    assert measure.biquad_magnitude(corner, 1.0, 1e6, 0.5) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_biquad_fit_rejects_a_first_order_response():
    tones = np.array([0.5e6 * step for step in range(1, 7)])
    magnitude = 1 / np.sqrt(1 + (tones / 0.3e6) ** 2) * (1 + 0.2 * np.sin(tones / 1e5))
    with pytest.raises(measure.MeasureError):
        measure.biquad_fit(tones, magnitude)


def test_noise_figure_of_known_parts():
    kelvin, source = 300.0, 100.0
    density = 4 * measure.BOLTZMANN * kelvin * source
    assert measure.noise_figure_db(density, 0.0, 30.0, source, kelvin) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(2 * density, 0.0, 30.0, source, kelvin) == pytest.approx(3.0103, abs=1e-4)
    baseband = 2 * 1000 * density
    assert measure.noise_figure_db(density, baseband, 30.0, source, kelvin) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_below_source_fails():
    kelvin, source = 300.0, 100.0
    density = 4 * measure.BOLTZMANN * kelvin * source
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(0.5 * density, 0.0, 30.0, source, kelvin)


def test_uniform_rejects_window_outside_run():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.uniform([0, 1e-6], [0, 1], 0, 2e-6, 1e-9)


def test_uniform_rejects_nan():
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.uniform([0, 1e-6, 2e-6], [0, math.nan, 1], 0, 2e-6, 1e-9)


def noise_plot(values):
    from koumix import raw

    plot = raw.Plot("noise", "Noise Spectral Density Curves", False, list(values))
    plot.data = {name: np.array([value]) for name, value in values.items()}
    return plot


def test_device_noise_keeps_totals_only():
    plot = noise_plot({
        "frequency": 4.01e8,
        "onoise_spectrum": 5e-9,
        "onoise_rsp": 1e-9,
        "onoise_rsp_thermal": 1e-9,
        "onoise.m.xrx.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt": 3e-9,
        "onoise.m.xrx.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt.id": 2.9e-9,
        "onoise.m.xrx.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.5e-9,
        "onoise_r.xrx.xbqi.xr1p.x0.rbody": 2e-9,
        "onoise_r.xrx.xbqi.xr1p.x0.rbody_1overf": 0.1e-9,
    })
    devices = measure.device_noise(plot)
    assert devices == pytest.approx({
        "rsp": 1e-18,
        "m.xrx.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt": 9e-18,
        "r.xrx.xbqi.xr1p.x0.rbody": 4e-18,
    })
    assert measure.group_noise(devices, ["rsp", "xrx.xtca"]) == pytest.approx(10e-18)
    assert measure.group_noise(devices, ["xrx.xbqi"]) == pytest.approx(4e-18)


def test_group_noise_does_not_take_a_longer_name():
    devices = {"r.xrx.xtca2.xr": 1.0, "r.xrx.xtca.xr": 2.0}
    assert measure.group_noise(devices, ["xrx.xtca"]) == 2.0


def test_group_noise_of_an_absent_block_fails():
    with pytest.raises(measure.MeasureError, match="xrx.xcore"):
        measure.group_noise({"rsp": 1.0}, ["rsp", "xrx.xcore"])


def test_device_noise_without_a_summary_fails():
    with pytest.raises(measure.MeasureError, match="no noise of single devices"):
        measure.device_noise(noise_plot({"frequency": 1e6, "onoise_spectrum": 1e-9, "inoise_spectrum": 1e-10}))
