from pathlib import Path

import pytest

from koumix import spice

CASES = Path(__file__).parent / "cases"


def test_a_stalled_transient_fails_although_ngspice_exits_zero():
    log = (CASES / "ngspice_stalled.log").read_text()
    assert len(spice.failures(log)) == 2
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.check("blocker.sp", 0, log)


def test_a_finished_run_passes_and_a_nonzero_status_fails():
    log = (CASES / "ngspice_done.log").read_text()
    assert spice.failures(log) == []
    spice.check("gain.sp", 0, log)
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.check("gain.sp", 1, log)


def test_printed_values_are_read_once_each():
    found = spice.printed((CASES / "ngspice_done.log").read_text(), ["rf_ohm", "gm_emf_ms"])
    assert found == {"rf_ohm": 2.915234e04, "gm_emf_ms": 1.183562e01}


def test_a_missing_twice_printed_or_garbled_value_fails():
    text = (CASES / "ngspice_done.log").read_text()
    with pytest.raises(spice.SpiceError, match="no value for gain_db"):
        spice.printed(text, ["rf_ohm", "gain_db"])
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.printed(text + "rf_ohm = 1\n", ["rf_ohm"])
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.printed("rf_ohm = 2.9e+0x4\n", ["rf_ohm"])
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.printed("rf_ohm = nan\n", ["rf_ohm"])


def test_the_head_needs_the_corner_and_the_netlist():
    lines = spice.head("gain", ["koumix_biquad"], {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"})
    assert lines[:3] == ["* gain", ".include h.spice", ".include n.spice"]
    assert lines[3].endswith("circuit/koumix_biquad.spice")
    with pytest.raises(spice.SpiceError, match="SIGNOFF_NETLIST is not set"):
        spice.head("gain", [], {"SIGNOFF_HEADER": "h.spice"})


def test_a_deck_is_the_head_its_lines_and_the_bench_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    path = spice.deck("gain", tmp_path, [], "bench/gain.sp", [".param x=1"])
    assert path == tmp_path / "gain.sp"
    assert path.read_text() == "* gain\n.include h.spice\n.include n.spice\n.param x=1\n.include bench/gain.sp\n.end\n"
    assert spice.log_path(path, tmp_path) == tmp_path / "gain.log"
