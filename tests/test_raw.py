import numpy as np
import pytest

from koumix import raw

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def binary_raw(path, names, rows, cut=0):
    header = [
        "Title: binary case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data[: len(data) - cut])


def test_ascii_values():
    plot = raw.last(CASES / "tran_small.raw", "transient")
    assert plot.names == ["time", "v(a)", "i(vsupply)"]
    assert plot["v(a)"] == pytest.approx([0.45, 0.50, 0.55])
    assert plot["I(VSUPPLY)"][-1] == pytest.approx(-3e-3)


def test_ascii_complex_noise():
    plot = raw.last(CASES / "noise_small.raw", "noise spectral")
    assert plot.complex
    assert abs(plot["inoise_spectrum"][0]) == pytest.approx(2e-9)


def test_binary_values(tmp_path):
    binary_raw(tmp_path / "run.raw", ["time", "v(out)"], [[0, 1.0], [1e-9, 2.0], [2e-9, 4.0]])
    plot = raw.last(tmp_path / "run.raw")
    assert plot["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert plot["v(out)"] == pytest.approx([1.0, 2.0, 4.0])


def test_binary_cut_short_fails(tmp_path):
    binary_raw(tmp_path / "run.raw", ["time", "v(out)"], [[0, 1.0], [1e-9, 2.0], [2e-9, 4.0]], cut=8)
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(tmp_path / "run.raw")


def test_ascii_cut_short_fails(tmp_path):
    text = (CASES / "tran_small.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(tmp_path / "cut.raw")


def test_garbled_value_fails(tmp_path):
    text = (CASES / "tran_small.raw").read_text().replace("5.000000000000000e-01", "5.0x0e-01")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(raw.RawError, match="unreadable value"):
        raw.read(tmp_path / "bad.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_missing_vector_fails():
    plot = raw.last(CASES / "tran_small.raw")
    with pytest.raises(raw.RawError, match="no vector v\\(b\\)"):
        plot["v(b)"]


def test_missing_plot_kind_fails():
    with pytest.raises(raw.RawError, match="no noise spectral plot"):
        raw.last(CASES / "tran_small.raw", "noise spectral")
