"""Frozen-LO noise parts: the groups of each run, the noise factor's shares and the model's input noise."""

import math

import numpy as np
import pytest

from koumix import blocks, measure, raw

KELVIN = 300.0
SOURCE = blocks.source_density(KELVIN)
FILTER = {"f0_hz": 2e6, "q": 0.7}


def noise_plot(values):
    plot = raw.Plot("noise", "Noise Spectral Density Curves", False, list(values))
    plot.data = {name: np.atleast_1d(np.array(value)) for name, value in values.items()}
    return plot


def rf_devices(tca=2.0, core=0.4, bias=0.1):
    """Output densities of the RF run in units of the source's own, which is 1 at the output."""
    return {
        "rsp": 0.5, "rsn": 0.5,
        "m.xrx.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt": tca * 0.75,
        "r.xrx.xtca.xrgp.x0.rbody": tca * 0.25,
        "m.xrx.xcore.xswa.msky130_fd_pr__nfet_01v8_lvt": core,
        "m.xrx.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt": bias,
        "m.xrx.xdiv.xm1.msky130_fd_pr__nfet_01v8": 7.0,
    }


def baseband_devices(opamp1=1.0, opamp2=0.5, feedback=0.3, first=0.2, second=0.1):
    return {
        "m.xrx.xbqi.xop1.xm1.msky130_fd_pr__pfet_01v8_lvt": opamp1,
        "m.xrx.xbqi.xop2.xm1.msky130_fd_pr__pfet_01v8_lvt": opamp2,
        "r.xrx.xbqi.xrfp.x0.rbody": feedback / 2, "r.xrx.xbqi.xrfn.x0.rbody": feedback / 2,
        "r.xrx.xbqi.xr1p.x0.rbody": first / 2, "r.xrx.xbqi.xr1n.x0.rbody": first / 2,
        "r.xrx.xbqi.xr2pa.x0.rbody": second / 4, "r.xrx.xbqi.xr2pb.x0.rbody": second / 4,
        "r.xrx.xbqi.xr2na.x0.rbody": second / 4, "r.xrx.xbqi.xr2nb.x0.rbody": second / 4,
        "m.xrx.xbqq.xop1.xm1.msky130_fd_pr__pfet_01v8_lvt": 9.0,
    }


def scaled(devices, factor):
    return {name: value * factor for name, value in devices.items()}


def test_split_noise_sums_each_group():
    found = blocks.split_noise(baseband_devices(), blocks.BASEBAND_NOISE_PARTS, blocks.BASEBAND_NOISE_GROUPS)
    assert found == pytest.approx({"opamp1": 1.0, "opamp2": 0.5, "rf": 0.3, "r1": 0.2, "r2": 0.1}, rel=1e-12)


def test_split_noise_fails_on_a_device_outside_every_group():
    devices = {**baseband_devices(), "r.xrx.xbqi.xr3p.x0.rbody": 0.05}
    with pytest.raises(measure.MeasureError, match="sum to"):
        blocks.split_noise(devices, blocks.BASEBAND_NOISE_PARTS, blocks.BASEBAND_NOISE_GROUPS)


def test_split_noise_fails_on_overlapping_groups():
    groups = {**blocks.BASEBAND_NOISE_GROUPS, "all_resistors": ["xrx.xbqi.xrfp"]}
    with pytest.raises(measure.MeasureError, match="sum to"):
        blocks.split_noise(baseband_devices(), blocks.BASEBAND_NOISE_PARTS, groups)


def test_split_noise_fails_on_a_group_without_devices():
    devices = {name: value for name, value in baseband_devices().items() if "xop2" not in name}
    with pytest.raises(measure.MeasureError, match="xop2"):
        blocks.split_noise(devices, blocks.BASEBAND_NOISE_PARTS, blocks.BASEBAND_NOISE_GROUPS)


def test_noise_parts_refer_each_run_through_its_own_gain():
    rf_gain, gain_db = 4.0, 30.0
    rf = (rf_gain, scaled(rf_devices(tca=2.0, core=0.4, bias=0.1), rf_gain * SOURCE))
    # baseband densities that give shares of 0.3, 0.2, 0.1, 0.05 and 0.02 through twice the power gain
    bb_scale = 2 * 10 ** (gain_db / 10) * SOURCE
    baseband = (1.0, scaled(baseband_devices(0.3, 0.2, 0.1, 0.05, 0.02), bb_scale))
    parts = blocks.noise_parts(rf, baseband, gain_db, KELVIN)
    assert parts == pytest.approx({"tca": 2.0, "core": 0.4, "bias": 0.1, "opamp1": 0.3, "opamp2": 0.2,
                                   "rf": 0.1, "r1": 0.05, "r2": 0.02}, rel=1e-9)

    # the shares and the source's own make the noise figure
    rf_input = blocks.rf_input_noise(rf)
    total = measure.group_noise(baseband[1], blocks.BASEBAND_NOISE_PARTS)
    factor = 10 ** (measure.noise_figure_db(rf_input, total, gain_db, 100.0, KELVIN) / 10)
    assert 1 + sum(parts.values()) == pytest.approx(factor, rel=1e-9)


def test_noise_parts_fail_without_a_group():
    rf = (1.0, {name: value for name, value in rf_devices().items() if "xbias" not in name})
    with pytest.raises(measure.MeasureError, match="xrx.xbias"):
        blocks.noise_parts(rf, (1.0, baseband_devices()), 30.0, KELVIN)


def test_noise_spot_reads_gain_and_devices():
    plot = noise_plot({"frequency": 1e6, "onoise_spectrum": 3e-8, "inoise_spectrum": 1e-9,
                       "onoise_r.xrx.xbqi.xrfp.x0.rbody": 2e-8})
    gain, devices = blocks.noise_spot(plot, 1e6)
    assert gain == pytest.approx(900.0, rel=1e-12)
    assert devices == {"r.xrx.xbqi.xrfp.x0.rbody": pytest.approx(4e-16, rel=1e-12)}


def test_noise_spot_fails_at_another_frequency():
    plot = noise_plot({"frequency": 4.01e8, "onoise_spectrum": 3e-8, "inoise_spectrum": 1e-9,
                       "onoise_rsp": 2e-8})
    with pytest.raises(measure.MeasureError, match="not 1e\\+06 Hz"):
        blocks.noise_spot(plot, 1e6)


def test_noise_spot_fails_on_two_points():
    plot = noise_plot({"frequency": [1e6, 2e6], "onoise_spectrum": [3e-8, 3e-8], "inoise_spectrum": [1e-9, 1e-9],
                       "onoise_rsp": [2e-8, 2e-8]})
    with pytest.raises(measure.MeasureError, match="2 points"):
        blocks.noise_spot(plot, 1e6)


def test_noise_spot_fails_without_input_referred_noise():
    plot = noise_plot({"frequency": 1e6, "onoise_spectrum": 3e-8, "inoise_spectrum": 0.0, "onoise_rsp": 2e-8})
    with pytest.raises(measure.MeasureError, match="input-referred"):
        blocks.noise_spot(plot, 1e6)


def test_input_noise_of_known_white_and_flicker_parts():
    white, corner = 3e-18, 2e5
    referred = {1e6: white * (1 + corner / 1e6), 1e4: white * (1 + corner / 1e4)}
    en, fc = blocks.input_noise(3 * SOURCE, referred, KELVIN)
    squared = 2 * (3 * SOURCE - SOURCE) + white
    assert en == pytest.approx(math.sqrt(squared), rel=1e-9)
    assert fc == pytest.approx(white * corner / squared, rel=1e-9)
    assert blocks.input_noise(3 * SOURCE, dict(reversed(referred.items())), KELVIN) == pytest.approx((en, fc), rel=1e-12)


def test_input_noise_of_a_white_baseband_has_no_corner():
    en, fc = blocks.input_noise(SOURCE, {1e4: 5e-18, 1e6: 5e-18}, KELVIN)
    assert en == pytest.approx(math.sqrt(5e-18), rel=1e-9)
    assert fc == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("referred, match", [
    ({1e6: 1e-18}, "two frequencies"),
    ({1e4: 1e-18, 1e6: 2e-18}, "b \\(1 \\+ c / f\\)"),
    ({1e4: math.nan, 1e6: 1e-18}, "positive"),
    ({0.0: 1e-18, 1e6: 1e-18}, "positive"),
])
def test_input_noise_fails_on_a_bad_baseband_part(referred, match):
    with pytest.raises(measure.MeasureError, match=match):
        blocks.input_noise(2 * SOURCE, referred, KELVIN)


def test_input_noise_fails_below_the_source():
    with pytest.raises(measure.MeasureError, match="source"):
        blocks.input_noise(0.5 * SOURCE, {1e4: 1e-18, 1e6: 1e-18}, KELVIN)


def test_referred_baseband_takes_the_gain_at_its_frequency_and_the_biquad_shape_elsewhere():
    gain_db = 30.0
    densities = {1e6: 1e-12, 1e4: 1e-12, 3e6: 1e-12}
    referred = blocks.referred_baseband(densities, gain_db, 1e6, FILTER)
    assert referred[1e6] == pytest.approx(1e-15, rel=1e-12)

    def magnitude(frequency):
        return measure.biquad_magnitude(frequency, 1.0, FILTER["f0_hz"], FILTER["q"])

    assert referred[1e4] == pytest.approx(1e-15 * (magnitude(1e6) / magnitude(1e4)) ** 2, rel=1e-12)
    assert referred[3e6] == pytest.approx(1e-15 * (magnitude(1e6) / magnitude(3e6)) ** 2, rel=1e-12)
    assert referred[3e6] > referred[1e6] > referred[1e4]


def test_model_noise_factor_is_the_frozen_estimate_of_the_same_parts():
    gain_db, frequency = 30.2, 1e6
    rf_input = 3.3 * SOURCE
    baseband = {1e4: 4e-11, frequency: 2.5e-12}
    referred = blocks.referred_baseband(baseband, gain_db, frequency, FILTER)
    en, fc = blocks.input_noise(rf_input, referred, KELVIN)
    model_factor = 1 + en**2 * (1 + fc / frequency) / (2 * SOURCE)
    frozen = measure.noise_figure_db(rf_input, baseband[frequency], gain_db, 100.0, KELVIN)
    assert 10 * math.log10(model_factor) == pytest.approx(frozen, abs=1e-9)
    assert fc > 0
