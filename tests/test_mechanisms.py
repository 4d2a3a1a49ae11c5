import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from koumix import datasheet, iip2, measure, raw, spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
GAIN = 31.6
# the schedule that the synthetic run in tests/cases was written for
CASE_SCHEDULE = iip2.Schedule(reference=1.0e-6, window=100e-9, ramp=300e-9, settle=350e-9)


def bench_module():
    path = ROOT / "bench" / "iip2_mechanisms.py"
    spec = importlib.util.spec_from_file_location("iip2_mechanisms_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = bench_module()


def coefficient(dbm, gain=GAIN):
    return gain / iip2.emf_amplitude(dbm)


def sigmas(opamp=0.85e-3, switch=2.1e-3):
    return {"opamp1": {"measured": opamp, "kit": 0.99e-3}, "switch_i": {"measured": switch, "kit": 2.2e-3},
            "switch_q": {"measured": switch, "kit": 2.2e-3}}


def readings(floor_i=0.012, floor_q=-0.01, noise=(0.05, 0.02), **odd):
    """a2 of every run: a floor common to all, the null run off it by the noise, and each mechanism's odd part."""
    parts = {"opamp1_i": (2.0, 0.1), "opamp1_q": (0.3, 0.5), "switch_i": (0.6, 0.03), "switch_q": (0.1, 0.6)}
    parts.update(odd)
    found = {"nominal": {"i": floor_i - noise[0] / math.sqrt(2), "q": floor_q + noise[1] / math.sqrt(2)},
             "null": {"i": floor_i + noise[0] / math.sqrt(2), "q": floor_q - noise[1] / math.sqrt(2)}}
    for key, (odd_i, odd_q) in parts.items():
        found[f"{key}_plus"] = {"i": floor_i + odd_i, "q": floor_q + odd_q}
        found[f"{key}_minus"] = {"i": floor_i - odd_i, "q": floor_q - odd_q}
    return found


def entry_step(key):
    (found,) = [mechanism.step for mechanism in bench.MECHANISMS if mechanism.key == key]
    return found


def entry(record, key):
    (found,) = [item for item in record["mechanisms"] if item["key"] == key]
    return found


# odd part and scaling

def test_half_difference_returns_the_odd_part_and_cancels_the_floor():
    floor, slope, curve, step = 0.013, 40.0, 900.0, 5e-3
    plus = floor + slope * step + curve * step**2
    minus = floor - slope * step + curve * step**2
    odd, even = bench.split(plus, minus, floor)
    assert odd == pytest.approx(slope * step, rel=1e-12)
    assert even == pytest.approx(curve * step**2, rel=1e-9)
    assert bench.split(minus, plus, floor)[0] == pytest.approx(-slope * step, rel=1e-12)


def test_scaling_to_one_sigma():
    assert bench.at_sigma(0.2, 5e-3, 1.2e-3) == pytest.approx(0.048, rel=1e-12)
    assert bench.at_sigma(-0.2, 5e-3, 2.4e-3) == pytest.approx(-0.096, rel=1e-12)
    for step, sigma in ((0.0, 1e-3), (-5e-3, 1e-3), (5e-3, 0.0)):
        with pytest.raises(measure.MeasureError):
            bench.at_sigma(0.2, step, sigma)


def test_pair_offset_is_root_two_of_one_device():
    record = bench.assemble(readings(), sigmas(opamp=1e-3, switch=2e-3), {"i": GAIN, "q": GAIN}, {})
    assert entry(record, "opamp1_i")["sigma_mv"] == pytest.approx(math.sqrt(2), rel=1e-12)
    assert entry(record, "opamp1_q")["sigma_mv"] == pytest.approx(math.sqrt(2), rel=1e-12)
    assert entry(record, "switch_i")["sigma_mv"] == pytest.approx(2.0, rel=1e-12)


def test_iip2_at_one_sigma_and_channels_kept_apart():
    step = entry_step("opamp1_q")
    sigma = 1e-3 / math.sqrt(2)
    odd_i = coefficient(40.0) * step / 1e-3
    odd_q = coefficient(50.0) * step / 1e-3
    record = bench.assemble(readings(opamp1_q=(odd_i, odd_q)), sigmas(opamp=sigma), {"i": GAIN, "q": GAIN}, {})
    found = entry(record, "opamp1_q")
    assert found["a2_i"] == pytest.approx(coefficient(40.0), rel=1e-9)
    assert found["a2_q"] == pytest.approx(coefficient(50.0), rel=1e-9)
    assert found["iip2_i_dbm"] == pytest.approx(40.0, abs=1e-6)
    assert found["iip2_q_dbm"] == pytest.approx(50.0, abs=1e-6)


def test_floor_is_the_mean_of_the_two_runs_without_mismatch_and_noise_their_spread():
    record = bench.assemble(readings(noise=(0.1, 0.04)), sigmas(), {"i": GAIN, "q": GAIN}, {})
    assert record["floor"]["a2_i"] == pytest.approx(0.012, rel=1e-9)
    assert record["floor"]["a2_q"] == pytest.approx(-0.01, rel=1e-9)
    assert record["floor"]["noise_i"] == pytest.approx(0.1, rel=1e-9)
    assert record["floor"]["noise_q"] == pytest.approx(0.04, rel=1e-9)
    assert record["nominal"]["a2_i"] == pytest.approx(0.012 - 0.1 / math.sqrt(2), rel=1e-9)
    assert record["floor"]["iip2_i_dbm"] == pytest.approx(iip2.iip2_dbm(GAIN, 0.012), abs=1e-9)
    assert entry(record, "opamp1_i")["details_i"]["even"] == pytest.approx(0.0, abs=1e-12)


def test_gain_of_each_channel_is_its_own():
    record = bench.assemble(readings(), sigmas(), {"i": GAIN, "q": 2 * GAIN}, {})
    found = entry(record, "opamp1_i")
    assert found["iip2_q_dbm"] - iip2.iip2_dbm(GAIN, found["a2_q"]) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert found["iip2_i_dbm"] == pytest.approx(iip2.iip2_dbm(GAIN, found["a2_i"]), abs=1e-9)


# checks

@pytest.mark.parametrize("sign", [1, -1])
def test_a_step_that_is_not_odd_fails(sign):
    found = readings(noise=(0.05, 0.02))
    allowed = bench.LINEARITY * 0.5 + 2 * 0.02
    for shift, fails in ((0.98 * allowed, False), (1.02 * allowed, True)):
        changed = {name: dict(value) for name, value in found.items()}
        changed["opamp1_q_plus"]["q"] += sign * shift
        changed["opamp1_q_minus"]["q"] += sign * shift
        record = bench.assemble(changed, sigmas(), {"i": GAIN, "q": GAIN}, {})
        assert entry(record, "opamp1_q")["details_q"]["even"] == pytest.approx(sign * shift, rel=1e-9)
        assert record["passed"] is not fails
        if fails:
            assert record["failures"] == [f"op-amp 1 input offset, Q channel, channel Q: a2 is not odd in the step "
                                          f"(even part {sign * shift:.4g} against odd part 0.5 1/V, noise 0.02)"]


def test_a_channel_within_the_noise_is_flagged_and_not_failed():
    record = bench.assemble(readings(noise=(0.05, 0.02)), sigmas(), {"i": GAIN, "q": GAIN}, {})
    found = entry(record, "switch_i")
    assert found["details_i"]["resolved"] and not found["details_q"]["resolved"]
    assert record["passed"] and record["failures"] == []
    record = bench.assemble(readings(noise=(0.05, 0.005)), sigmas(), {"i": GAIN, "q": GAIN}, {})
    assert entry(record, "switch_i")["details_q"]["resolved"]


def test_a_mechanism_within_the_noise_in_both_channels_fails():
    record = bench.assemble(readings(switch_i=(0.1, 0.03)), sigmas(), {"i": GAIN, "q": GAIN}, {})
    assert not record["passed"]
    assert record["failures"] == ["switch threshold, I quad: the step reads within the noise in both channels"]


@pytest.mark.parametrize("measured", [0.7e-3, 1.3e-3])
def test_a_spread_far_from_the_kit_fails_both_ways(measured):
    record = bench.assemble(readings(), sigmas(opamp=measured), {"i": GAIN, "q": GAIN}, {})
    assert not record["passed"]
    assert record["failures"][0].startswith("opamp1: the measured spread")
    assert len(record["failures"]) == 1


def test_a_missing_run_or_a_zero_reading_fails():
    for name in ("null", "switch_i_minus"):
        found = readings()
        del found[name]
        with pytest.raises(measure.MeasureError, match=name):
            bench.assemble(found, sigmas(), {"i": GAIN, "q": GAIN}, {})
    found = readings(opamp1_i=(0.2, 0.0))
    with pytest.raises(measure.MeasureError, match="reads no a2"):
        bench.assemble(found, sigmas(), {"i": GAIN, "q": GAIN}, {})


def test_record_reads_in_the_datasheet(tmp_path):
    conditions = {"made_by": "make mechanisms", "generator": bench.GENERATOR, "commit": "0000000", "corner": "tt",
                  "vdd": 1.4}
    record = bench.assemble(readings(), sigmas(), {"i": GAIN, "q": GAIN}, conditions)
    record["cpu_s"] = {"nominal": 700.0}
    path = tmp_path / "iip2_mechanisms.json"
    path.write_text(json.dumps(record, allow_nan=False))
    data = datasheet.mechanisms(path)
    assert [item["mechanism"] for item in data["mechanisms"]] == [mechanism.name for mechanism in bench.MECHANISMS]
    assert data["offset_mhz"] == 20.0


# planting

def test_threshold_step_is_a_negative_source_at_the_gate():
    text = (CASES / "mechanisms_cells.spice").read_text()
    planted = bench.plant_threshold(text, 15e-3, "bip", "rfp", "lo0")
    before, after = text.splitlines(), planted.splitlines()
    changed = [line for line in after if line not in before]
    assert changed == ["X5 rfp planted bip vss sky130_fd_pr__nfet_01v8_lvt ad=1.1875 pd=7.975 as=0.825 ps=5.33 w=5 "
                       "l=0.15 m=8 mult=8", "vplanted planted lo0 dc -1.500000e-02"]
    assert len(after) == len(before) + 1
    assert after.index(changed[1]) < after.index(".ends koumix_core")
    assert "vplanted planted lo90 dc 5.000000e-03" in bench.plant_threshold(text, -5e-3, "bqp", "rfp", "lo90")


def test_a_missing_doubled_or_rewired_switch_fails():
    text = (CASES / "mechanisms_cells.spice").read_text()
    with pytest.raises(measure.MeasureError, match="0 transistors"):
        bench.plant_threshold(text.replace("X5 rfp lo0 bip", "X5 rfp lo0 bix"), 5e-3, "bip", "rfp", "lo0")
    with pytest.raises(measure.MeasureError, match="2 transistors"):
        bench.plant_threshold(text.replace("X29 bip lo180 rfn", "X29 bip lo180 rfp"), 5e-3, "bip", "rfp", "lo0")
    with pytest.raises(measure.MeasureError, match="driven by lo180"):
        bench.plant_threshold(text.replace("X5 rfp lo0 bip", "X5 rfp lo180 bip"), 5e-3, "bip", "rfp", "lo0")
    with pytest.raises(measure.MeasureError, match="net planted"):
        bench.plant_threshold(text.replace("Cw16 bip lo0", "Cw16 bip planted"), 5e-3, "bip", "rfp", "lo0")


def test_offset_is_a_source_at_op_amp_1_input_of_a_renamed_biquad():
    text = (ROOT / "circuit" / "koumix_biquad.spice").read_text()
    (line,) = [item for item in text.splitlines() if item.startswith("xop1 ")]
    first = line.split()[1]
    planted = bench.plant_offset(text, 5e-3).splitlines()
    assert f"vplanted planted {first} dc 5.000000e-03" in planted
    assert "xop1 " + " ".join(["planted"] + line.split()[2:]) in planted
    assert [item for item in planted if item.startswith("xop2 ")] == [item for item in text.splitlines()
                                                                        if item.startswith("xop2 ")]
    assert [item.split()[:2] for item in planted if item.startswith((".subckt", ".ends"))] == [
        [".subckt", "koumix_biquad_planted"], [".ends", "koumix_biquad_planted"]]
    assert "vplanted planted {} dc -5.000000e-03".format(first) in bench.plant_offset(text, -5e-3)


def test_one_channel_takes_the_planted_biquad():
    text = (ROOT / "circuit" / "koumix.spice").read_text()
    for instance, other in (("xbqi", "xbqq"), ("xbqq", "xbqi")):
        planted = bench.plant_channel(text, instance).splitlines()
        assert [item.split()[-1] for item in planted if item.startswith(instance + " ")] == ["koumix_biquad_planted"]
        assert [item.split()[-1] for item in planted if item.startswith(other + " ")] == ["koumix_biquad"]
        assert len(planted) == len(text.splitlines())
    with pytest.raises(measure.MeasureError, match="no single biquad xbqx"):
        bench.plant_channel(text, "xbqx")


def test_a_biquad_without_op_amp_1_fails():
    text = (ROOT / "circuit" / "koumix_biquad.spice").read_text()
    with pytest.raises(measure.MeasureError, match="op-amp 1"):
        bench.plant_offset(text.replace("xop1 ", "xopa "), 5e-3)
    with pytest.raises(measure.MeasureError, match="subcircuit koumix_biquad"):
        bench.plant_offset(text.replace(".ends koumix_biquad", ""), 5e-3)


def test_input_device_is_the_one_at_inp():
    lines = (CASES / "mechanisms_cells.spice").read_text().splitlines()
    _, words = bench.input_line(lines)
    assert words[0] == "xmip"
    assert bench.gate_area(words) == pytest.approx(120.0)
    _, words = bench.switch_line(lines, "bip", "rfp", "lo0")
    assert bench.gate_area(words) == pytest.approx(6.0)
    assert bench.switch_current(words) == pytest.approx(100e-9 * 40 / 0.15, rel=1e-12)


# one sigma

def test_header_gets_the_seed_and_the_mismatch():
    text = (CASES / "mechanisms_header.spice").read_text()
    changed = bench.mismatch_header(text, 7).splitlines()
    assert ".param MC_MM_SWITCH=1" in changed and ".param MC_MM_SWITCH=0" not in changed
    assert ".option seed=7 reltol=1e-3" in changed
    with pytest.raises(measure.MeasureError, match="seed 0 times"):
        bench.mismatch_header(text.replace("seed=1 ", ""), 7)
    with pytest.raises(measure.MeasureError, match="MC_MM_SWITCH 0 times"):
        bench.mismatch_header(text.replace(".param MC_MM_SWITCH=0\n", ""), 7)


def test_spread_pools_the_seeds():
    rng = np.random.default_rng(3)
    draws = [0.5 + 2e-3 * rng.standard_normal(400) for _ in range(3)]
    assert bench.spread(draws) == pytest.approx(2e-3, rel=0.06)
    assert bench.spread([draws[0] * 0 + 0.5 + np.array([-1e-3, 1e-3] * 200)]) == pytest.approx(1e-3, rel=3e-3)
    with pytest.raises(measure.MeasureError, match="same mismatch"):
        bench.spread([draws[0], draws[1], draws[0]])


def test_kit_coefficient_by_its_exact_name():
    text = (CASES / "mechanisms_models_global.spice").read_text()
    assert bench.kit_coefficient(text, "sky130_fd_pr__nfet_01v8_lvt") == 5.456e-03
    assert bench.kit_coefficient(text, "sky130_fd_pr__nfet_01v8") == 3.356e-03
    assert bench.kit_coefficient(text, "sky130_fd_pr__pfet_01v8_lvt") == 1.089e-02
    with pytest.raises(measure.MeasureError, match="0 mismatch coefficients"):
        bench.kit_coefficient(text, "sky130_fd_pr__pfet_01v8_hvt")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        bench.kit_coefficient(text.replace("5.456e-03", "5.4x6e-03"), "sky130_fd_pr__nfet_01v8_lvt")


def test_kit_models_from_the_header():
    path = bench.kit_models(CASES / "mechanisms_header.spice")
    assert path.name == "models_global.spice" and "continuous" in path.parts


def test_a_missing_gate_voltage_fails():
    plot = raw.Plot("spread", "Operating Point", False, ["v(opamp1_0)"], {"v(opamp1_0)": np.array([0.8])})
    assert bench.gate_voltages(plot, "opamp1", 1) == pytest.approx([0.8])
    with pytest.raises(raw.RawError):
        bench.gate_voltages(plot, "opamp1", 2)


# runs

def test_run_reads_known_a2(tmp_path):
    shutil.copy(CASES / "mechanisms_blocker.raw", tmp_path / "blocker.raw")
    shifts, found = bench.read_run(tmp_path, CASE_SCHEDULE)
    assert found["i"] == pytest.approx(0.1, rel=1e-9)
    assert found["q"] == pytest.approx(-0.02, rel=1e-9)
    assert shifts["i"][1] / shifts["i"][0] == pytest.approx(10 ** 0.6, rel=1e-9)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(raw.RawError):
        bench.read_run(tmp_path, CASE_SCHEDULE)
    lines = (CASES / "mechanisms_blocker.raw").read_text().splitlines()
    lines[lines.index("Values:") + 3] = "\t4.2x06e-01"
    (tmp_path / "blocker.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        bench.read_run(tmp_path, CASE_SCHEDULE)


def test_a_run_that_stops_early_fails(tmp_path):
    lines = (CASES / "mechanisms_blocker.raw").read_text().splitlines()
    values = lines.index("Values:")
    kept = lines[:values + 1 + 5 * 5]
    kept[kept.index("No. Points: 6")] = "No. Points: 5"
    (tmp_path / "blocker.raw").write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError, match="outside the run"):
        bench.read_run(tmp_path, CASE_SCHEDULE)


def test_a_failed_run_stops_the_others(tmp_path, monkeypatch):
    stalled = (CASES / "ngspice_stalled.log").read_text()
    started = []

    def start(path, folder):
        script = f"open({str(spice.log_path(path, folder))!r}, 'w').write({stalled!r})" if path.parent.name == "bad" \
            else "import time; time.sleep(60)"
        started.append(subprocess.Popen([sys.executable, "-c", script]))
        return started[-1]

    monkeypatch.setattr(spice, "start", start)
    paths = []
    for name in ("slow", "bad", "never"):
        (tmp_path / name).mkdir()
        paths.append(tmp_path / name / "blocker.sp")
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        bench.run_all(paths, jobs=2)
    assert len(started) == 2
    assert started[0].poll() is not None


def test_nominal_deck_is_the_mismatch_bench_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "mechanisms_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mechanisms_cells.spice"))
    written = {}

    def run(path, folder):
        written["text"] = Path(path).read_text()
        raise spice.SpiceError("stopped by the test")

    monkeypatch.setattr(spice, "run", run)
    (tmp_path / "mc").mkdir()
    with pytest.raises(spice.SpiceError, match="stopped by the test"):
        sys.modules["mc_iip2"].blocker_run(tmp_path / "mc")
    path = bench.prepare(tmp_path / "nominal", CASES / "mechanisms_cells.spice")
    assert path.read_text() == written["text"]


def test_each_run_includes_its_planted_copies(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "mechanisms_header.spice"))
    cells = CASES / "mechanisms_cells.spice"
    includes = {}
    for mechanism in bench.MECHANISMS:
        path = bench.prepare(tmp_path / mechanism.key, cells, mechanism, mechanism.step)
        includes[mechanism.key] = [line.split()[1] for line in path.read_text().splitlines() if line.startswith(".include")]
    opamp = tmp_path / "opamp1_q"
    assert includes["opamp1_q"][1:5] == [str(cells), str(bench.BIQUAD), str(opamp / "koumix_biquad_planted.spice"),
                                         str(opamp / "koumix.spice")]
    planted = [line.split()[0] for line in (opamp / "koumix.spice").read_text().splitlines()
               if line.endswith("koumix_biquad_planted")]
    assert planted == ["xbqq"]
    for key, gate in (("switch_i", "lo0"), ("switch_q", "lo90")):
        switch = tmp_path / key
        assert includes[key][1:4] == [str(switch / "cells.spice"), str(bench.BIQUAD), str(bench.TOP)]
        assert f"vplanted planted {gate} dc {-entry_step(key):.6e}" in (switch / "cells.spice").read_text()


def test_a_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_CORNER, SIGNOFF_VDD not set" in capsys.readouterr().out
