import json

import pytest

from koumix import iip2, tables

CONFIG = """
kind = "models"
[[corner]]
name = "cold"
[[corner]]
name = "hot"
[[spec]]
name = "gain"
about = "Gain"
figure = "rx.cg_db"
min = 27
max = 33
unit = "dB"
[[spec]]
name = "margin"
about = "Margin"
figure = "tca.margin_v"
min = 0.15
unit = "V"
"""


REPORT = {"checks": {"spec": {"items": [
    {"name": "gain", "status": "pass", "text": "30.5 dB (at least 27, at most 33) at cold"},
    {"name": "margin", "status": "fail", "text": "0.1 V (at least 0.15) at hot"}]}}}


def write(folder, config, values, report=REPORT):
    (folder / "c.toml").write_text(config)
    (folder / "v.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report))
    return folder / "c.toml", folder / "v.csv"


def test_each_corner_gets_its_own_span(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\n"
                           "gain,cold,30.5,dB,schematic\ngain,cold,29.5,dB,schematic\n"
                           "gain,hot,28,dB,schematic\nmargin,hot duty=0.5,0.2,V,schematic\n")
    text = tables.crossed(config, values, tmp_path / "report.json", "Crossed")
    rows = [line.strip() for line in text.splitlines()]
    gain = rows.index("* - Gain")
    assert rows[gain + 1:gain + 4] == ["- 27 to 33 dB", "- 29.5 to 30.5", "- 28"]
    margin = rows.index("* - Margin")
    assert rows[margin + 1:margin + 4] == ["- 0.15 V or more", "-", "- 0.2"]
    assert rows[-1] == "* margin: 0.1 V (at least 0.15) at hot"
    assert "* gain" not in text


def test_a_run_that_met_every_row_says_so(tmp_path):
    report = {"checks": {"spec": {"items": [{"name": "gain", "status": "pass", "text": "30 dB"}]}}}
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\n"
                           "gain,cold,30,dB,schematic\nmargin,hot,0.2,V,schematic\n", report)
    assert tables.crossed(config, values, tmp_path / "report.json", "Crossed").rstrip().endswith("The run met every row.")


def test_a_missing_or_empty_report_fails(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\n"
                           "gain,cold,30,dB,schematic\nmargin,hot,0.2,V,schematic\n")
    with pytest.raises(tables.TableError, match="no report"):
        tables.crossed(config, values, tmp_path / "absent.json", "Crossed")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(tables.TableError, match="no spec items"):
        tables.crossed(config, values, tmp_path / "report.json", "Crossed")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    with pytest.raises(tables.TableError, match="holds no items"):
        tables.crossed(config, values, tmp_path / "report.json", "Crossed")


def test_a_row_without_values_fails(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\ngain,cold,30,dB,schematic\n")
    with pytest.raises(tables.TableError, match="margin"):
        tables.crossed(config, values, tmp_path / "report.json", "Crossed")


def test_garbled_and_missing_values_fail(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\ngain,cold,thirty,dB,schematic\n")
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.read_values(values)
    with pytest.raises(tables.TableError, match="no values file"):
        tables.read_values(tmp_path / "absent.csv")
    values.write_text("name;number\n")
    with pytest.raises(tables.TableError, match="not a values file"):
        tables.read_values(values)


CHECKS = "slope_i_db = 12.1\nslope_q_db = 11.9\nsettled_i = 1\nsettled_q = 0\niip2_ok = 0\n"


def mismatch_folder(folder, image, iip2):
    for bench, values in (("mc_ir", image), ("mc_iip2", iip2)):
        for sample, lines in values.items():
            run = folder / "spec" / bench / f"tt_vdd_1.4_sample_{sample}"
            run.mkdir(parents=True)
            (run / "command.log").write_text(lines)
    return folder


def test_mismatch_table_and_spread(tmp_path):
    image = {sample: f"ir_db = {30 + sample}\nir_ok = 1\n" for sample in range(1, 11)}
    iip2 = {sample: f"iip2_i_dbm = {40 + sample}\niip2_q_dbm = {60 - sample}\niip2_dbm = {min(40 + sample, 60 - sample)}\n"
            f"iip2_raw_dbm = {min(40 + sample, 70 - sample)}\n{CHECKS}" for sample in range(1, 11)}
    text = tables.mismatch(mismatch_folder(tmp_path, image, iip2), "tt")
    rows = [line.strip() for line in text.splitlines()]
    first = rows.index("* - 1")
    assert rows[first + 1:first + 11] == ["- 31.00", "- 41.00", "- 59.00", "- 41.00", "- 41.00",
                                          "- 12.10", "- 11.90", "- yes", "- no", "- no"]
    spread = rows.index("* - Image rejection (dB)", first)
    assert rows[spread + 1:spread + 3] == ["- 35.50", "- 31.90"]


def test_mismatch_needs_both_benches_on_the_same_samples(tmp_path):
    folder = mismatch_folder(tmp_path, {1: "ir_db = 30\n", 2: "ir_db = 31\n"}, {1: "iip2_i_dbm = 40\niip2_q_dbm = 40\niip2_dbm = 40\n"})
    with pytest.raises(tables.TableError, match="different samples"):
        tables.mismatch(folder, "tt")


def test_mismatch_fails_on_a_garbled_or_missing_figure(tmp_path):
    folder = mismatch_folder(tmp_path, {1: "ir_db = thirty\n"}, {1: "iip2_dbm = 40\n"})
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.mismatch(folder, "tt")
    folder = mismatch_folder(tmp_path / "other", {1: "ir_db = 30\n"}, {1: "iip2_dbm = 40\n"})
    with pytest.raises(tables.TableError, match="iip2_i_dbm"):
        tables.mismatch(folder, "tt")


def test_mismatch_names_the_commit_written_before_the_run(tmp_path):
    image = {1: "ir_db = 30\n"}
    iip2 = {1: f"iip2_i_dbm = 40\niip2_q_dbm = 40\niip2_dbm = 40\niip2_raw_dbm = 40\n{CHECKS}"}
    folder = mismatch_folder(tmp_path / "mc_tt", image, iip2)
    (tmp_path / "mc_tt.commit").write_text("abc1234\n")
    assert "on commit abc1234:" in tables.mismatch(folder, "tt")
    (tmp_path / "mc_tt.commit").write_text("")
    with pytest.raises(tables.TableError, match="unknown"):
        tables.mismatch(folder, "tt")


def twotone_entry(sample, shift_dbm, shift_slope, tone_dbm, tone_slope):
    recorded = {}
    levels = {"m35": {"channels": {}}, "m29": {"channels": {}}}
    for channel in ("i", "q"):
        recorded.update({f"shift_{channel}_m35_uv": 80.0, f"shift_{channel}_m29_uv": 80.0 * 10 ** (shift_slope / 20),
                         f"slope_{channel}_db": shift_slope, f"iip2_{channel}_transistor_dbm": shift_dbm})
        levels["m35"]["channels"][channel] = {"im2_uv": 150.0, "iip2_dbm": tone_dbm}
        levels["m29"]["channels"][channel] = {"im2_uv": 150.0 * 10 ** (tone_slope / 20), "iip2_dbm": tone_dbm}
    return {"folder": f"/runs/tt_vdd_1.4_sample_{sample}", "recorded": recorded, "levels": levels}


def test_twotone_table_marks_agreement_and_misses(tmp_path):
    record = {"generated_by": "bench/iip2_twotone.py on commit abc1234", "failures": [],
              "samples": [twotone_entry(1, 36.0, 12.2, 36.7, 11.8), twotone_entry(4, 36.0, 12.2, 37.5, 12.1),
                          twotone_entry(19, 36.0, 10.7, 33.4, 12.4)]}
    path = tmp_path / "twotone.json"
    path.write_text(json.dumps(record))
    text = tables.twotone(path, "Two-tone check at tt")
    rows = [line.strip() for line in text.splitlines()]
    verdicts = [rows[index + 7] for index, row in enumerate(rows) if row.startswith("* - ") and row[4:5].isdigit()]
    assert verdicts == ["- agree", "- agree", "- miss", "- miss", "- not compared", "- not compared"]
    assert "Misses: 2." in text


def test_twotone_table_needs_a_sample_folder(tmp_path):
    entry = twotone_entry(1, 36.0, 12.0, 36.0, 12.0)
    entry["folder"] = "/runs/tt_vdd_1.4"
    path = tmp_path / "twotone.json"
    path.write_text(json.dumps({"generated_by": "x", "samples": [entry]}))
    with pytest.raises(tables.TableError, match="not a mismatch sample"):
        tables.twotone(path, "Two-tone check at tt")


def blocker_raw(path, offset_i, offset_q):
    """A flat ascii transient over the blocker bench's schedule, each channel at its offset."""
    times = [0.0, iip2.SCHEDULE.stop]
    lines = ["Title: * offsets case, flat outputs", "Date: case", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 5", f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime",
             "\t1\tv(outip)\tvoltage", "\t2\tv(outin)\tvoltage", "\t3\tv(outqp)\tvoltage", "\t4\tv(outqn)\tvoltage",
             "Values:"]
    for index, time in enumerate(times):
        values = [time, 0.42 + offset_i / 2, 0.42 - offset_i / 2, 0.42 + offset_q / 2, 0.42 - offset_q / 2]
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_offsets_table_gives_the_shift_per_millivolt(tmp_path):
    offsets = {1: (10e-3, -20e-3), 2: (-5e-3, 40e-3)}
    logs = {sample: "".join(f"shift_{channel}_m35_uv = {2 * value * 1e3}\nshift_{channel}_m29_uv = {8 * value * 1e3}\n"
                            f"drift_{channel}_reference_uv = {-0.5 * value * 1e3}\n"
                            for channel, value in zip("iq", pair)) for sample, pair in offsets.items()}
    folder = mismatch_folder(tmp_path / "mc_tt", {}, logs)
    for sample, pair in offsets.items():
        blocker_raw(folder / "spec/mc_iip2" / f"tt_vdd_1.4_sample_{sample}" / "blocker.raw", *pair)
    (tmp_path / "mc_tt.commit").write_text("abc1234\n")
    text = tables.offsets(folder, "tt")
    assert "on commit abc1234" in text
    assert "     - -20.00" in text and "     - 40.00" in text
    summary = text.split("Per mV of offset")[1]
    assert "     - 2.000\n     - 1.000" in summary and "     - 8.000\n     - 1.000" in summary
    assert "Drift of the reference window\n     - -0.500\n     - -1.000" in summary


def test_offsets_table_needs_each_blocker_run(tmp_path):
    folder = mismatch_folder(tmp_path / "mc_tt", {}, {1: "shift_i_m35_uv = 1\nshift_i_m29_uv = 4\n"})
    with pytest.raises(tables.TableError, match="0 blocker raw files"):
        tables.offsets(folder, "tt")
