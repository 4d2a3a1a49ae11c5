import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"


def load():
    spec = importlib.util.spec_from_file_location("make_loop", BENCH / "make_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probed_copy_is_in_step_with_the_circuits():
    assert (BENCH / "loop_probed.spice").read_text() == load().generate()


def test_probe_splits_each_output_from_its_drivers():
    text = load().generate()
    opamp = text.split(".subckt loop_opamp", 1)[1].split(".ends loop_opamp", 1)[0]
    assert "vprp outp drvp dc 0 ac 0" in opamp
    assert "vprn outn drvn dc 0 ac 0" in opamp
    drivers = [line.split()[0] for line in opamp.splitlines() if line.startswith("x") and " drvp " in f" {line} "]
    assert sorted(drivers) == ["xccp", "xm2lp", "xm2p"]
