import numpy as np
import pytest

from koumix import measure, raw, rx_post


def synthetic_plot(gain_i, gain_q, corner_hz=1.98e6, swap=False):
    time = np.arange(0.98e-6, 3.0e-6 + 1e-12, 2.5e-12)
    rf = np.zeros_like(time)
    out_i = np.zeros_like(time)
    out_q = np.zeros_like(time)
    for step, tone in enumerate(rx_post.TONES_HZ):
        shape = measure.biquad_magnitude(tone, 1.0, corner_hz, 0.7071)
        start = 0.7 * step
        rf += 1e-3 * np.cos(2 * np.pi * (rx_post.LO_HZ + tone) * time + start)
        angle = 2 * np.pi * tone * time + start - 0.4
        out_i += 1e-3 * gain_i * shape * np.cos(angle)
        out_q += -1e-3 * gain_q * shape * np.sin(angle)
    if swap:
        out_i, out_q = out_q, out_i
    plot = raw.Plot("synthetic", "Transient Analysis", False, [])
    plot.data = {
        "time": time, "v(rfp)": rf / 2, "v(rfn)": -rf / 2,
        "v(outip)": out_i / 2, "v(outin)": -out_i / 2, "v(outqp)": out_q / 2, "v(outqn)": -out_q / 2,
        "i(vsupply)": np.full_like(time, -8e-3),
    }
    for block, milliamps in zip(("tca", "div", "core", "bb", "bias"), (3.0, 0.5, 1.3, 2.8, 0.3)):
        plot.data[f"i(@r.xrx.rsupply_{block}[i])"] = np.full_like(time, milliamps * 1e-3)
    return plot


SPOT_DB = 20 * np.log10(measure.biquad_magnitude(1e6, 1.0, 1.98e6, 0.7071))


def test_unequal_channels_keep_their_names():
    found = rx_post.figures(synthetic_plot(31.6, 25.1))
    assert found["cg_db_i"] == pytest.approx(20 * np.log10(31.6) + SPOT_DB, abs=0.01)
    assert found["cg_db_q"] == pytest.approx(20 * np.log10(25.1) + SPOT_DB, abs=0.01)
    found = rx_post.figures(synthetic_plot(25.1, 31.6))
    assert found["cg_db_i"] == pytest.approx(20 * np.log10(25.1) + SPOT_DB, abs=0.01)
    assert found["cg_db_q"] == pytest.approx(20 * np.log10(31.6) + SPOT_DB, abs=0.01)


def test_quadrature_and_corner():
    found = rx_post.figures(synthetic_plot(31.6, 31.6))
    assert found["iq_phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert found["ir_db"] > 60
    assert found["f3db_mhz_i"] == pytest.approx(1.98, rel=2e-3)
    assert found["idd_ma"] == pytest.approx(8.0, rel=1e-9)
    assert found["idd_core_ma"] == pytest.approx(1.3, rel=1e-9)


def test_swapped_channels_read_minus_90():
    found = rx_post.figures(synthetic_plot(31.6, 31.6, swap=True))
    assert found["iq_phase_deg"] == pytest.approx(-90.0, abs=0.05)
    assert found["ir_db"] < -60


def test_report_prints_each_channel():
    lines = rx_post.report(rx_post.figures(synthetic_plot(31.6, 25.1)))
    gains = [float(line.split("=")[1]) for line in lines if line.startswith("cg_db =")]
    assert gains == pytest.approx([29.99 + SPOT_DB, 27.99 + SPOT_DB], abs=0.01)


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rx_post.main() == 1
    assert "no such raw file" in capsys.readouterr().out


def test_one_tone_gain_reads_the_amplitude_ratio():
    post = rx_post
    time = np.arange(0, 2e-6, 1e-12)
    rf = 0.005 * np.cos(2 * np.pi * (post.LO_HZ + 1e6) * time)
    out = 0.16 * np.cos(2 * np.pi * 1e6 * time + 0.3)
    plot = {"time": time, "v(rfp)": rf, "v(rfn)": -rf, "v(outqp)": out / 2, "v(outqn)": -out / 2}
    assert post.tone_gain_db(plot, "q", 1e6, (0.5e-6, 1.5e-6)) == pytest.approx(20 * np.log10(0.16 / 0.01), abs=1e-3)
