import importlib.util
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from koumix import iip2, measure, model, records, sweeps

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RECORD = CASES / "mc_tt_sweeps.json"
GAIN = 33.0
PARAMETERS = {"gm": 15.58e-3, "eta": 0.949, "rf": 4981.0, "f0": 2.021e6, "q": 0.698}


def coefficient(iip2_dbm, gain=GAIN):
    return gain / iip2.emf_amplitude(iip2_dbm)


def square_law(level_dbm, a2):
    """DC shift and IM2 output amplitude of an exact square law behind a flat biquad."""
    amplitude = iip2.emf_amplitude(level_dbm)
    return a2 * amplitude**2 / 2, a2 * amplitude**2


def point(level_dbm, a2_i, a2_q, tone_gain=GAIN):
    shift_i, im2_i = square_law(level_dbm, a2_i)
    shift_q, im2_q = square_law(level_dbm, a2_q)
    # the IM2 tone goes through the biquad as the wanted signal does, so the same ratio scales both
    ratio = tone_gain / GAIN
    return sweeps.level_point(level_dbm, {"i": shift_i, "q": shift_q}, {"i": im2_i * ratio, "q": im2_q * ratio},
                              {"i": GAIN, "q": GAIN}, {"i": tone_gain, "q": tone_gain})


# choosing the samples

def entries(values):
    return {number: {"sample": number, "iip2_raw_dbm": value} for number, value in values.items()}


def test_median_and_worst_pick_right_in_both_orders():
    assert sweeps.choose(entries({1: 40.0, 2: 30.0, 3: 50.0})) == {"median": 1, "worst": 2}
    assert sweeps.choose(entries({1: 30.0, 2: 40.0, 3: 50.0})) == {"median": 2, "worst": 1}
    assert sweeps.choose(entries({1: 50.0, 2: 40.0, 3: 30.0})) == {"median": 2, "worst": 3}


def test_even_count_takes_the_lower_middle_sample():
    assert sweeps.choose(entries({1: 40.0, 2: 30.0, 3: 50.0, 4: 45.0})) == {"median": 1, "worst": 2}
    assert sweeps.choose(entries({1: 45.0, 2: 50.0, 3: 30.0, 4: 40.0})) == {"median": 4, "worst": 3}


def test_no_samples_fails():
    with pytest.raises(measure.MeasureError):
        sweeps.choose({})


# reading the mismatch record

def test_record_gives_each_sample_its_parameters():
    _, samples = sweeps.read_record(RECORD)
    assert sorted(samples) == [1, 2, 3]
    assert sweeps.choose(samples) == {"median": 1, "worst": 2}
    parameters = samples[2]["parameters"]
    assert parameters["gm"] == pytest.approx(15.58e-3)
    assert parameters["f0"] == pytest.approx(2.021e6)
    assert parameters["a2i"] == pytest.approx(-0.5874492)
    assert parameters["a2q"] == pytest.approx(0.9235708)
    assert samples[2]["iip2_dbm"] == pytest.approx(32.1)


def rewritten(tmp_path, change):
    data = json.loads(RECORD.read_text())
    change(data)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def test_record_without_samples_fails(tmp_path):
    def drop(data):
        data["runs"] = [run for run in data["runs"] if run["bench"] != "mc_iip2"]
    with pytest.raises(records.RecordError):
        sweeps.read_record(rewritten(tmp_path, drop))
    with pytest.raises(records.RecordError):
        sweeps.read_record(tmp_path / "missing.json")


@pytest.mark.parametrize("value", ["abc", None, [0.26, 0.27], float("nan"), True])
def test_garbled_figure_fails(tmp_path, value):
    def garble(data):
        data["runs"][0]["figures"]["a2_i"] = value
    with pytest.raises(measure.MeasureError, match="a2_i"):
        sweeps.read_record(rewritten(tmp_path, garble))


def test_missing_figure_fails(tmp_path):
    def drop(data):
        del data["runs"][2]["figures"]["model_q_phase_error_deg"]
    with pytest.raises(measure.MeasureError, match="sample 2.*model_q_phase_error_deg"):
        sweeps.read_record(rewritten(tmp_path, drop))


def test_bench_stops_on_a_garbled_record_and_writes_nothing(tmp_path):
    path = ROOT / "bench" / "model_sweeps.py"
    spec = importlib.util.spec_from_file_location("model_sweeps_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def garble(data):
        data["runs"][0]["figures"]["model_q"] = "0.7x"
    outputs = [tmp_path / "out.json", tmp_path / "out.rst"]
    code = bench.main(["--record", str(rewritten(tmp_path, garble)), "--folder", str(tmp_path / "run"),
                       "--json", str(outputs[0]), "--rst", str(outputs[1])])
    assert code == 1
    assert not any(output.exists() for output in outputs)


# IIP2 from the level points

def test_known_a2_reads_its_iip2_from_the_shift_and_the_tones():
    found = point(-29.0, coefficient(40.0), coefficient(50.0), tone_gain=GAIN * 0.9)
    assert found["iip2_shift_i_dbm"] == pytest.approx(40.0, abs=0.05)
    assert found["iip2_tone_i_dbm"] == pytest.approx(40.0, abs=0.05)
    assert found["iip2_shift_q_dbm"] == pytest.approx(50.0, abs=0.05)
    assert found["iip2_tone_q_dbm"] == pytest.approx(50.0, abs=0.05)
    assert found["shift_i_uv"] == pytest.approx(square_law(-29.0, coefficient(40.0))[0] * 1e6)


def test_doubled_a2_reads_6_db_lower():
    single = point(-35.0, coefficient(40.0), coefficient(40.0))
    double = point(-35.0, 2 * coefficient(40.0), -2 * coefficient(40.0))
    for name in ("iip2_shift_i_dbm", "iip2_tone_i_dbm", "iip2_shift_q_dbm", "iip2_tone_q_dbm"):
        assert single[name] - double[name] == pytest.approx(20 * math.log10(2), abs=0.05)


# slope of the DC shift

LEVELS = sweeps.level_list()


def test_levels_span_the_sweep_with_the_bench_levels():
    assert LEVELS[0] == -45.0 and LEVELS[-1] == -20.0
    assert set(iip2.LEVELS_DBM) <= set(LEVELS)


def test_exact_square_law_has_slope_2():
    shifts = [square_law(level, -0.4)[0] for level in LEVELS]
    assert sweeps.slope(LEVELS, shifts) == pytest.approx(2.0, abs=1e-9)
    assert sweeps.slope_failures("median sample 1", {"i": sweeps.slope(LEVELS, shifts)}) == []


def test_shift_growing_3_db_per_db_fails_the_slope_check():
    shifts = [1e-6 * 10 ** (3 * (level + 45) / 20) for level in LEVELS]
    found = sweeps.slope(LEVELS, shifts)
    assert found == pytest.approx(3.0, abs=1e-9)
    failures = sweeps.slope_failures("worst sample 3", {"i": 2.0, "q": found})
    assert len(failures) == 1 and "channel Q" in failures[0]


def test_slope_edge_of_the_tolerance():
    assert sweeps.slope_failures("s", {"i": 2.0 + 0.5 * sweeps.SLOPE_TOLERANCE_DB}) == []
    assert sweeps.slope_failures("s", {"i": 2.0 - 2 * sweeps.SLOPE_TOLERANCE_DB}) != []


@pytest.mark.parametrize("shifts", [[1e-6, -2e-6, 4e-6], [0.0, 1e-6, 2e-6], [1e-6, float("nan"), 2e-6], [1e-6]])
def test_shifts_without_a_slope_fail(shifts):
    with pytest.raises(measure.MeasureError):
        sweeps.slope([-40.0, -35.0, -30.0][:len(shifts)], shifts)


# agreement of the two IIP2 readings

def test_agreement_flags_the_level_that_differs():
    points = [point(level, coefficient(40.0), coefficient(45.0)) for level in LEVELS]
    assert sweeps.agreement_failures("median sample 1", points) == []
    points[2]["iip2_tone_q_dbm"] += 1.5
    failures = sweeps.agreement_failures("median sample 1", points)
    assert len(failures) == 1
    assert "channel Q" in failures[0] and f"{LEVELS[2]:g} dBm" in failures[0] and "-1.500 dB" in failures[0]


def test_agreement_flags_opposite_signs():
    points = [point(-29.0, coefficient(40.0), coefficient(45.0))]
    points[0]["im2_i_uv"] *= -1
    failures = sweeps.agreement_failures("worst sample 2", points)
    assert len(failures) == 1 and "opposite signs" in failures[0] and "channel I" in failures[0]


# reading the transient

def synthetic_plot(columns, stop=4e-6, step=0.05e-9):
    time = np.arange(0, stop + step / 2, step)
    return {"time": time, **{name: make(time) for name, make in columns.items()}}


def tones(time):
    return 2e-3 * (np.cos(2 * np.pi * 20e6 * time) + np.sin(2 * np.pi * 21e6 * time + 0.3))


def test_im2_reads_signed_amplitudes_in_each_channel():
    reference = 0.9 * np.exp(-0.6j)
    plot = synthetic_plot({
        "v(oi)": lambda time: 1e-4 + tones(time) + 30e-6 * np.cos(2 * np.pi * 1e6 * time - 0.6),
        "v(oq)": lambda time: -2e-4 + tones(time) - 70e-6 * np.cos(2 * np.pi * 1e6 * time - 0.6),
    })
    found = sweeps.signed_im2(plot, (3e-6, 4e-6), reference)
    assert found["i"] == pytest.approx(30e-6, rel=1e-3)
    assert found["q"] == pytest.approx(-70e-6, rel=1e-3)


def test_im2_out_of_phase_with_the_biquad_fails():
    plot = synthetic_plot({
        "v(oi)": lambda time: 30e-6 * np.sin(2 * np.pi * 1e6 * time),
        "v(oq)": lambda time: 30e-6 * np.cos(2 * np.pi * 1e6 * time),
    })
    with pytest.raises(measure.MeasureError, match="I output"):
        sweeps.signed_im2(plot, (3e-6, 4e-6), 1.0)


def test_beat_reads_each_channel_and_needs_whole_periods():
    plot = synthetic_plot({
        "v(oi)": lambda time: 5e-3 + 1e-3 * np.cos(2 * np.pi * 5e6 * time),
        "v(oq)": lambda time: 5e-3 + 3e-3 * np.sin(2 * np.pi * 5e6 * time),
    })
    found = sweeps.beat(plot, (3e-6, 4e-6), 5e6)
    assert found == {"i": pytest.approx(1e-3, rel=1e-3), "q": pytest.approx(3e-3, rel=1e-3)}
    with pytest.raises(measure.MeasureError):
        sweeps.beat(plot, (3e-6, 3.93e-6), 5e6)


# rejection and gain checks

def test_rejection_takes_the_weaker_channel_in_both_orders():
    amplitude = iip2.emf_amplitude(-29.0)
    gains = {"i": GAIN, "q": GAIN}
    ac = {"i": 0.01 * GAIN, "q": 0.01 * GAIN}
    shifts = {"i": 1e-6, "q": 2e-6}
    weak, strong = 0.02 * GAIN * amplitude, 0.01 * GAIN * amplitude
    first = sweeps.offset_point(20e6, shifts, {"i": weak, "q": strong}, gains, amplitude, ac)
    second = sweeps.offset_point(20e6, shifts, {"i": strong, "q": weak}, gains, amplitude, ac)
    for found in (first, second):
        assert found["rejection_db"] == pytest.approx(20 * math.log10(0.02))
    assert first["rejection_i_db"] == pytest.approx(20 * math.log10(0.02))
    assert second["rejection_q_db"] == pytest.approx(20 * math.log10(0.02))
    assert first["ac_rejection_i_db"] == pytest.approx(-40.0)
    assert first["shift_q_uv"] == pytest.approx(2.0)


def test_rejection_off_its_ac_response_fails():
    amplitude = iip2.emf_amplitude(-29.0)
    ac = {"i": 0.01 * GAIN, "q": 0.01 * GAIN}
    beats = {"i": 0.01 * GAIN * amplitude * 10 ** (0.05 / 20), "q": 0.01 * GAIN * amplitude * 10 ** (0.2 / 20)}
    found = sweeps.offset_point(30e6, {"i": 1e-6, "q": 1e-6}, beats, {"i": GAIN, "q": GAIN}, amplitude, ac)
    failures = sweeps.rejection_failures("median sample 1", [found])
    assert len(failures) == 1 and "channel Q" in failures[0] and "30 MHz" in failures[0]


def test_record_gain_off_the_model_fails():
    entry = {"model_gain_i_db": 30.0, "model_gain_q_db": 30.05}
    gains = {"i": 10 ** (30.0 / 20), "q": 10 ** (30.0 / 20)}
    failures = sweeps.gain_failures("worst sample 2", entry, gains)
    assert len(failures) == 1 and "channel Q" in failures[0]


# the record and the page

def results(failures=()):
    levels = [point(level, coefficient(40.0), coefficient(45.0)) for level in LEVELS]
    amplitude = iip2.emf_amplitude(-29.0)
    beats = {"i": 0.01 * GAIN * amplitude, "q": 0.01 * GAIN * amplitude}
    offsets = [sweeps.offset_point(offset, {"i": 1e-6, "q": 2e-6}, beats, {"i": GAIN, "q": GAIN}, amplitude,
                                   {"i": 0.01 * GAIN, "q": 0.01 * GAIN})
               for offset in sweeps.OFFSETS_HZ]
    return {"gain_db": {"i": 30.4, "q": 30.44}, "level": levels, "slope": {"i": 2.0, "q": 2.0}, "offset": offsets,
            "failures": list(failures)}


def test_record_keys_each_sample_by_its_number():
    data, samples = sweeps.read_record(RECORD)
    roles = sweeps.choose(samples)
    found = sweeps.assemble(RECORD, data, samples, roles, {1: results(), 2: results(["worst sample 2: broken"])},
                            "abc1234", 12.0, "make model")
    assert found["made_by"] == "make model" and found["commit"] == "abc1234"
    assert found["samples"] == [1, 2] and found["roles"] == {"median": 1, "worst": 2}
    assert found["sample_figures"]["2"]["roles"] == ["worst"]
    assert found["sample_figures"]["2"]["parameters"]["a2q"] == pytest.approx(0.9235708)
    assert found["sample_figures"]["1"]["iip2_dbm"] == pytest.approx(43.0)
    assert set(found["level"]) == set(found["offset"]) == set(found["slope"]) == {"1", "2"}
    assert found["level"]["2"][0]["level_dbm"] == -45.0
    assert found["slope"]["1"] == {"slope_i_db_per_db": 2.0, "slope_q_db_per_db": 2.0}
    assert found["offset"]["1"][-1]["offset_mhz"] == 50.0
    assert found["passed"] is False and found["failures"] == ["worst sample 2: broken"]


def test_one_sample_in_both_roles_is_kept_once():
    data, samples = sweeps.read_record(RECORD)
    found = sweeps.assemble(RECORD, data, samples, {"median": 3, "worst": 3}, {3: results()}, "abc1234", 1.0,
                            "make model")
    assert found["samples"] == [3] and found["sample_figures"]["3"]["roles"] == ["median", "worst"]
    assert found["passed"] is True


def test_record_writes_a_value_that_is_not_finite_as_null():
    data, samples = sweeps.read_record(RECORD)
    broken = results()
    broken["level"][0]["iip2_shift_i_dbm"] = math.inf
    found = sweeps.assemble(RECORD, data, samples, {"median": 1, "worst": 1}, {1: broken}, "abc1234", 1.0, "make model")
    assert found["level"]["1"][0]["iip2_shift_i_dbm"] is None
    json.dumps(found, allow_nan=False)


def test_page_is_marked_generated_and_lists_failures():
    data, samples = sweeps.read_record(RECORD)
    broken = results(["worst sample 2, level sweep: broken"])
    record = sweeps.assemble(RECORD, data, samples, {"median": 1, "worst": 2}, {1: results(), 2: broken}, "abc1234",
                             12.0, "make model")
    text = sweeps.page(record)
    assert text.startswith(".. generated by python3 bench/model_sweeps.py")
    assert "Median (sample 1)" in text and "Worst (sample 2)" in text
    assert "- worst sample 2, level sweep: broken" in text
    same = sweeps.assemble(RECORD, data, samples, {"median": 2, "worst": 2}, {2: results()}, "abc1234", 12.0,
                           "make model")
    text = sweeps.page(same)
    assert "Median and the worst (sample 2)" in text and "Every check of the run held." in text


# through the compiled model

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    done = subprocess.run(["make", "-s", "build/model/koumix.osdi"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and model.OSDI.is_file(), done.stdout + done.stderr
    return sweeps.prepare(tmp_path_factory.mktemp("sweeps"))


def test_model_reads_a_known_a2_and_its_double(folder):
    a2 = coefficient(40.0)
    # a Q gain error keeps the two channels' gains apart, so that swapping them shows
    parameters = {**PARAMETERS, "gain_q": 1.0, "a2i": a2, "a2q": -2 * a2}
    gains = model.dc_gain(folder, parameters)
    assert 20 * math.log10(gains["q"] / gains["i"]) == pytest.approx(1.0, abs=1e-3)
    points = sweeps.level_sweep(folder, parameters, gains, runs=[iip2.LEVELS_DBM])
    assert [found["level_dbm"] for found in points] == list(iip2.LEVELS_DBM)
    for found in points:
        expected_i = iip2.amplitude_dbm(gains["i"] / a2)
        expected_q = iip2.amplitude_dbm(gains["q"] / (2 * a2))
        assert found["iip2_shift_i_dbm"] == pytest.approx(expected_i, abs=0.05)
        assert found["iip2_tone_i_dbm"] == pytest.approx(expected_i, abs=0.05)
        assert found["iip2_shift_q_dbm"] == pytest.approx(expected_q, abs=0.05)
        assert found["iip2_tone_q_dbm"] == pytest.approx(expected_q, abs=0.05)
        assert found["shift_i_uv"] > 0 > found["shift_q_uv"] and found["im2_i_uv"] > 0 > found["im2_q_uv"]
    assert sweeps.agreement_failures("test", points) == []


def test_model_rejection_is_the_biquad_response(folder):
    parameters = {**PARAMETERS, "gain_q": 1.0, "a2i": 0.5, "a2q": -0.3}
    gains = model.dc_gain(folder, parameters)
    (found,) = sweeps.offset_sweep(folder, parameters, gains, offsets=[10e6])
    expected = 20 * math.log10(measure.biquad_magnitude(10e6, 1.0, PARAMETERS["f0"], PARAMETERS["q"]))
    for channel in "iq":
        assert found[f"rejection_{channel}_db"] == pytest.approx(expected, abs=0.05)
        assert found[f"ac_rejection_{channel}_db"] == pytest.approx(expected, abs=0.05)
    shift_i, _ = square_law(iip2.LEVELS_DBM[1], 0.5)
    assert found["shift_i_uv"] == pytest.approx(shift_i * 1e6, rel=0.01)
    assert found["shift_q_uv"] == pytest.approx(shift_i * 1e6 * -0.3 / 0.5, rel=0.01)
