import json

import pytest

from koumix import records

CONFIG = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold_low"
[[corner]]
name = "ss"
"""


def run(folder, bench, name, text, log="command.log"):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / log).write_text(text)


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text(CONFIG)
    return path


def test_every_run_with_corner_sample_and_figures(tmp_path, config):
    folder = tmp_path / "out"
    run(folder, "mc_ir", "tt_ir_bar_db_28_vdd_1.4_sample_10", "ir_db = 31.5\nnote: a line\n")
    run(folder, "mc_ir", "tt_ir_bar_db_28_vdd_1.4_sample_2", "ir_db = 40.25\n")
    run(folder, "lo", "ss_cold_low_duty_0.495", "lo_edge_ps = 73.4\nlo_edge_ps = 54.4\nt0     =  5.5e-09\n", "run.log")
    run(folder, "lo", "ss", "lo_edge_ps = 80\n", "run.log")
    (tmp_path / "out.commit").write_text("abc1234\n")
    data = records.record(folder, config, "make mc")
    assert data["commit"] == "abc1234"
    assert records.samples(data, "mc_ir", "tt") == {2: {"ir_db": 40.25}, 10: {"ir_db": 31.5}}
    crossed = records.figures(data, "lo", corner="ss_cold_low")
    assert crossed == {"lo_edge_ps": [73.4, 54.4], "t0": 5.5e-09}
    assert records.figures(data, "lo", corner="ss") == {"lo_edge_ps": 80.0}


def test_written_record_loads_and_a_garbled_one_fails(tmp_path, config):
    folder = tmp_path / "out"
    run(folder, "tca", "tt", "gm_ms = 15.7\n", "run.log")
    output = tmp_path / "records" / "r.json"
    assert records.main([str(folder), str(config), "signoff sim", str(output)]) == 0
    assert records.figures(records.load(output), "tca", "tt") == {"gm_ms": 15.7}
    output.write_text("{\"made_by\": \"x\", \"commit\": ")
    with pytest.raises(records.RecordError, match="not JSON"):
        records.load(output)
    output.write_text(json.dumps({"made_by": "x", "commit": "y"}))
    with pytest.raises(records.RecordError, match="no runs"):
        records.load(output)


def test_run_without_log_or_figures_or_corner_fails(tmp_path, config):
    folder = tmp_path / "a"
    (folder / "spec" / "rx" / "tt").mkdir(parents=True)
    with pytest.raises(records.RecordError, match="did not finish"):
        records.collect(folder, config)
    folder = tmp_path / "b"
    run(folder, "rx", "tt", "Error: rx post: no plot\n", "run.log")
    with pytest.raises(records.RecordError, match="no figures"):
        records.collect(folder, config)
    folder = tmp_path / "c"
    run(folder, "rx", "nokit_hot", "cg_db = 30\n", "run.log")
    with pytest.raises(records.RecordError, match="no corner"):
        records.collect(folder, config)
    with pytest.raises(records.RecordError, match="no spec folder"):
        records.collect(tmp_path / "none", config)


def test_figures_must_match_exactly_one_run(tmp_path, config):
    folder = tmp_path / "out"
    run(folder, "lo", "tt", "lo_gap_ps = 44\n", "run.log")
    run(folder, "lo", "tt_duty_0.495", "lo_gap_ps = 45\n", "run.log")
    data = records.record(folder, config, "x", commit="abc")
    with pytest.raises(records.RecordError, match="2 runs"):
        records.figures(data, "lo", "tt")
    assert records.figures(data, "lo", "tt", folder="tt_duty_0.495") == {"lo_gap_ps": 45.0}
    with pytest.raises(records.RecordError, match="no samples"):
        records.samples(data, "lo", "tt")


def test_a_deck_and_its_post_script_both_count(tmp_path, config):
    folder = tmp_path / "out"
    run(folder, "rx", "tt", "Circuit: rx\n", "run.log")
    (folder / "spec" / "rx" / "tt" / "post.log").write_text("cg_db = 30.2\ncg_db = 30.3\n")
    data = records.record(folder, config, "x", commit="abc")
    assert records.figures(data, "rx", "tt") == {"cg_db": [30.2, 30.3]}
    (folder / "spec" / "rx" / "tt" / "run.log").write_text("cg_db = 1\n")
    with pytest.raises(records.RecordError, match="post script"):
        records.collect(folder, config)
