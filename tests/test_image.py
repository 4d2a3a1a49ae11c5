import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from koumix import image, measure, raw

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
QUARTER = PERIOD / 4
LEVEL = 1.04
SUPPLY = 1.4
START = 5e-9
STOP = 15e-9


def ideal(start=0.3e-9):
    return tuple(start + QUARTER * (step + 1) for step in range(4))


def late(phase, picoseconds):
    instants = list(ideal())
    instants[image.PHASES.index(phase)] += picoseconds * 1e-12
    return tuple(instants)


def ir_db(instants, ratio=1.0):
    return image.figures(instants, PERIOD, ratio)["ir_db"]


def pulses(rise_shift=None, fall_shift=None, step=1e-12):
    """Four trapezoid LO pulses on a 1 ps grid: 60 ps rise, 50 ps fall, 50 ps at 0 V between pulses."""
    time = np.arange(0, STOP + step / 2, step)
    rise_shift = rise_shift or {}
    fall_shift = fall_shift or {}
    waveforms = {}
    for step_index, phase in enumerate(image.PHASES):
        corners, levels = [0.0], [0.0]
        for period in range(int(STOP / PERIOD) + 1):
            begin = 0.1e-9 + period * PERIOD + step_index * QUARTER + rise_shift.get(phase, 0.0)
            end = 0.1e-9 + period * PERIOD + (step_index + 1) * QUARTER - 100e-12 + fall_shift.get(phase, 0.0)
            corners += [begin, begin + 60e-12, end, end + 50e-12]
            levels += [0.0, SUPPLY, SUPPLY, 0.0]
        waveforms[phase] = (time, np.interp(time, corners, levels))
    return waveforms


def instants_of(waveforms):
    return image.switch_off_instants(waveforms, LEVEL, PERIOD, START)


def test_ideal_instants_reject_the_image():
    assert ir_db(ideal()) > 120
    assert ir_db(ideal(start=1.7e-9)) > 120


def test_late_lo90_switch_off():
    assert ir_db(late(90, 10)) == pytest.approx(44.04, abs=0.01)
    assert ir_db(late(90, 20)) == pytest.approx(38.01, abs=0.01)


def test_falling_edge_through_the_waveforms():
    reference = instants_of(pulses())
    assert np.diff(reference) == pytest.approx([QUARTER] * 3, abs=1e-15)
    assert ir_db(reference) > 120
    assert ir_db(instants_of(pulses(fall_shift={90: 10e-12}))) == pytest.approx(44.04, abs=0.01)


def test_rising_edge_leaves_the_result():
    reference = instants_of(pulses())
    moved = instants_of(pulses(rise_shift={90: 20e-12, 270: -15e-12}))
    assert moved == pytest.approx(reference, abs=1e-16)
    assert ir_db(moved) > 120


def test_rising_edge_moves_pulse_centres():
    # the same move would cost image rejection if pulse centres were read
    waveforms = pulses(rise_shift={90: 20e-12})
    time, value = waveforms[90]
    rising = image.falling_instants(time, -value, -SUPPLY / 2)
    falling = image.falling_instants(time, value, SUPPLY / 2)
    reference_time, reference_value = pulses()[90]
    assert rising[2] - image.falling_instants(reference_time, -reference_value, -SUPPLY / 2)[2] == pytest.approx(20e-12)
    assert falling[2] == pytest.approx(image.falling_instants(reference_time, reference_value, SUPPLY / 2)[2])


def test_error_terms_of_a_late_lo90():
    found = image.figures(late(90, 10), PERIOD, 1.0)
    share = math.pi * 10e-12 / (2 * PERIOD)
    assert found["lo_gain_error_db"] == pytest.approx(20 * math.log10((1 + share) / (1 - share)), abs=1e-3)
    assert found["lo_gain_error_db"] > 0
    assert found["lo_off90_ps"] == pytest.approx(7.5, abs=1e-9)
    assert found["lo_off0_ps"] == pytest.approx(-2.5, abs=1e-9)
    assert found["bq_gain_error_db"] == 0


def test_phase_error_sign():
    found = image.figures(ideal(), PERIOD, np.exp(1j * math.radians(1.5)))
    assert found["bq_phase_error_deg"] == pytest.approx(1.5)
    assert found["lo_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    in_phase, quadrature = image.phasors(ideal(), PERIOD, np.exp(1j * math.radians(1.5)))
    assert measure.quadrature_phase_deg(in_phase, quadrature) == pytest.approx(91.5)


def test_doubled_phase_error_costs_six_db():
    single = ir_db(ideal(), np.exp(1j * math.radians(1.0)))
    double = ir_db(ideal(), np.exp(1j * math.radians(2.0)))
    assert single == pytest.approx(10 * math.log10(4 / math.radians(1.0) ** 2), abs=0.01)
    assert single - double == pytest.approx(6.02, abs=0.01)


def test_swapped_i_and_q_read_negative():
    in_phase, quadrature = image.phasors(late(90, 10), PERIOD)
    assert measure.image_rejection_db(in_phase, quadrature) == pytest.approx(44.04, abs=0.01)
    assert measure.image_rejection_db(quadrature, in_phase) == pytest.approx(-44.04, abs=0.01)


def test_instants_out_of_order_fail():
    off0, off90, off180, off270 = ideal()
    with pytest.raises(measure.MeasureError, match="LO order"):
        image.phasors((off90, off0, off270, off180), PERIOD)


def test_bar_edge_both_ways():
    value = ir_db(late(90, 10))
    assert image.meets(value, value - 0.01) == 1
    assert image.meets(value, value + 0.01) == 0
    assert image.meets(44.05, 44.04) == 1
    assert image.meets(44.03, 44.04) == 0


def test_bar_from_the_environment():
    assert image.bar_db({"SIGNOFF_IR_BAR_DB": "31.5"}) == 31.5
    for environment in ({}, {"SIGNOFF_IR_BAR_DB": ""}, {"SIGNOFF_IR_BAR_DB": "28 dB"}, {"SIGNOFF_IR_BAR_DB": "nan"}):
        with pytest.raises(measure.MeasureError):
            image.bar_db(environment)
    with pytest.raises(measure.MeasureError):
        image.meets(math.nan, 28.0)


def test_switch_off_that_wanders_fails():
    waveforms = pulses()
    time, value = waveforms[180]
    wander = np.interp(time, [0, STOP], [0, 3e-12])
    waveforms[180] = (time, np.interp(time - wander, time, value))
    with pytest.raises(measure.MeasureError, match="LO180"):
        instants_of(waveforms)


def test_missing_pulse_fails():
    waveforms = pulses()
    time, value = waveforms[270]
    waveforms[270] = (time, np.where((time > 9e-9) & (time < 10.3e-9), 0.0, value))
    with pytest.raises(measure.MeasureError, match="LO270"):
        instants_of(waveforms)


def write_transient(path, waveforms, cut=0):
    time = waveforms[0][0]
    names = ["time"] + [f"v(xcore.lo{phase})" for phase in image.PHASES]
    rows = np.column_stack([time] + [waveforms[phase][1] for phase in image.PHASES])
    header = [
        "Title: four synthetic LO pulses",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data[: len(data) - cut])


def sample_folder(folder, waveforms=None, cut=0):
    for name in image.RAW_FILES:
        if name != "mc_ir_tran.raw":
            shutil.copy(CASES / name, folder / name)
    write_transient(folder / "mc_ir_tran.raw", waveforms or pulses(fall_shift={90: 10e-12}), cut)
    return folder


def read(folder, stop=STOP):
    return image.read_sample(folder, PERIOD, START, stop, 1e6)


def test_sample_from_raw_files(tmp_path):
    sample = read(sample_folder(tmp_path))
    assert sample["level"] == pytest.approx(1.04)
    assert sample["vth"] == pytest.approx(0.62)
    assert sample["ron"] == pytest.approx(48.0)
    assert sample["beta"] == pytest.approx(1 / (48.0 * 0.36))
    assert sample["resistance"] == pytest.approx(1100.0)
    assert sample["capacitance"] == pytest.approx(340e-15)
    found = image.sample_figures(sample, PERIOD)
    assert found["bq_gain_error_db"] == pytest.approx(0.1, abs=1e-9)
    assert found["bq_phase_error_deg"] == pytest.approx(1.0, abs=1e-9)
    assert found["lo_off90_ps"] - found["lo_off0_ps"] == pytest.approx(10.0, abs=0.01)
    assert found["gap90_ps"] == pytest.approx(100.0 - 50.0 * (SUPPLY - LEVEL) / SUPPLY + 60.0 * LEVEL / SUPPLY, abs=0.01)
    assert found["gap180_ps"] == pytest.approx(found["gap90_ps"] - 10.0, abs=0.01)
    assert found["ir_db"] < found["window_ir_db"] + 3
    assert found["ir_db"] < ir_db(late(90, 10)) - 3


@pytest.mark.parametrize("name", image.RAW_FILES)
def test_missing_raw_file_fails(tmp_path, name):
    (sample_folder(tmp_path) / name).unlink()
    with pytest.raises(raw.RawError, match="no such raw file"):
        read(tmp_path)


@pytest.mark.parametrize("name", image.RAW_FILES)
def test_garbled_raw_file_fails(tmp_path, name):
    path = sample_folder(tmp_path) / name
    path.write_bytes(path.read_bytes().replace(b"No. Points", b"No. Pts"))
    with pytest.raises(raw.RawError):
        read(tmp_path)


def test_truncated_transient_fails(tmp_path):
    sample_folder(tmp_path, cut=4000)
    with pytest.raises(raw.RawError, match="cut short"):
        read(tmp_path)


@pytest.mark.parametrize("name", ["mc_ir_ac_i.raw", "mc_ir_op.raw", "mc_ir_ac_rf.raw"])
def test_truncated_ascii_file_fails(tmp_path, name):
    path = sample_folder(tmp_path) / name
    path.write_text(path.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(raw.RawError, match="cut short"):
        read(tmp_path)


def test_transient_short_of_its_stop_fails(tmp_path):
    sample_folder(tmp_path)
    with pytest.raises(measure.MeasureError, match="short of"):
        read(tmp_path, stop=20e-9)


def port_figures(waveforms, beta=50.0, resistance=1e9, capacitance=340e-15, ratio=1.0):
    grid, lo = image.last_period(waveforms, PERIOD, STOP)
    shares = image.port_shares(grid, lo, LEVEL, beta, resistance, capacitance, PERIOD)
    return shares, image.port_phasors(shares, ratio)


def test_port_share_of_an_ideal_quarter():
    shares, (in_phase, quadrature) = port_figures(pulses())
    assert abs(in_phase) == pytest.approx(math.sqrt(2) / math.pi, rel=0.001)
    assert measure.quadrature_phase_deg(in_phase, quadrature) == pytest.approx(90.0, abs=0.01)
    assert measure.image_rejection_db(quadrature, in_phase) < -100


def test_port_matches_the_windows_with_a_strong_switch_and_no_leak():
    _, phasors = port_figures(pulses(fall_shift={90: 10e-12}))
    assert measure.image_rejection_db(*phasors) == pytest.approx(44.04, abs=0.1)


def test_port_ignores_a_rising_edge_only_without_leak():
    _, reference = port_figures(pulses(rise_shift={90: 100e-12}))
    assert measure.image_rejection_db(*reference) > 80
    _, leaking = port_figures(pulses(rise_shift={90: 100e-12}), beta=1 / (48.0 * 0.36), resistance=1100.0)
    assert measure.image_rejection_db(*leaking) < 40


def test_port_loses_the_gap_of_a_late_switch_on():
    _, (in_phase, quadrature) = port_figures(pulses(rise_shift={90: 200e-12}), resistance=1100.0)
    assert abs(quadrature) < abs(in_phase)
    _, (in_phase, quadrature) = port_figures(pulses(rise_shift={0: 200e-12}), resistance=1100.0)
    assert abs(quadrature) > abs(in_phase)


def test_port_needs_one_uniform_period():
    grid, lo = image.last_period(pulses(), PERIOD, STOP)
    with pytest.raises(measure.MeasureError, match="exactly one"):
        image.port_shares(grid[:-100], {phase: value[:-100] for phase, value in lo.items()}, LEVEL, 1.0, 1e3, 1e-13, PERIOD)
    with pytest.raises(measure.MeasureError, match="positive"):
        image.port_shares(grid, lo, LEVEL, 1.0, -1e3, 1e-13, PERIOD)
