import pytest

from koumix import tables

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


def write(folder, config, values):
    (folder / "c.toml").write_text(config)
    (folder / "v.csv").write_text(values)
    return folder / "c.toml", folder / "v.csv"


def test_each_corner_gets_its_own_span(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\n"
                           "gain,cold,30.5,dB,schematic\ngain,cold,29.5,dB,schematic\n"
                           "gain,hot,28,dB,schematic\nmargin,hot duty=0.5,0.2,V,schematic\n")
    text = tables.crossed(config, values, "Crossed")
    rows = [line.strip() for line in text.splitlines()]
    gain = rows.index("* - Gain")
    assert rows[gain + 1:gain + 4] == ["- 27 to 33 dB", "- 29.5 to 30.5", "- 28"]
    margin = rows.index("* - Margin")
    assert rows[margin + 1:margin + 4] == ["- 0.15 V or more", "-", "- 0.2"]


def test_a_row_without_values_fails(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\ngain,cold,30,dB,schematic\n")
    with pytest.raises(tables.TableError, match="margin"):
        tables.crossed(config, values, "Crossed")


def test_garbled_and_missing_values_fail(tmp_path):
    config, values = write(tmp_path, CONFIG, "row,where,value,unit,netlist\ngain,cold,thirty,dB,schematic\n")
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.read_values(values)
    with pytest.raises(tables.TableError, match="no values file"):
        tables.read_values(tmp_path / "absent.csv")
    values.write_text("name;number\n")
    with pytest.raises(tables.TableError, match="not a values file"):
        tables.read_values(values)
