"""The image-rejection equation against the whole-receiver transient, on the same mismatch draws.

Each seed is one ngspice run of the rx deck with mismatch on. The transient gives ir_db through the
rx measurement, and the same run's LO waveforms, threshold replica and biquad AC runs give the
equation's ir_db, so both figures come from one set of devices.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import image, measure, raw, rx_post, spice, tables  # noqa: E402

sys.path.insert(0, str(ROOT / "bench"))
import mc_ir  # noqa: E402

LO_S = 2.5e-9
STOP_S = 3e-6
START_S = 1e-6
BASEBAND_HZ = 1e6
SPREAD_S = 5e-12
KIT = spice.KIT

SPICEINIT = spice.SPICEINIT

EXTRA = """
* baseband test currents, ac only. the ac runs take the divider in whatever state their operating
* point finds, so one quad pair may be on and load its biquad with the transconductor
iaci xrx.bin xrx.bip dc 0 ac 0
iacq xrx.bqn xrx.bqp dc 0 ac 0

* switch threshold at 100 nA per square and vds of 50 mV, source at the receiver's vcm.
* its loop stalls the transient, so it is switched on only for the operating point after it
ecm vcmt 0 xrx.vcm 0 1
xrep repd repg vcmt 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
irep 0 repd dc 0
vrepr repr vcmt 0.05
erep repg 0 repd repr 0
crep repd 0 1p
xron rond xrx.vdd_core vcmt 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
iron 0 rond dc 0

.save v(xrx.xcore.lo0) v(xrx.xcore.lo90) v(xrx.xcore.lo180) v(xrx.xcore.lo270) v(repg) v(vcmt) v(rond) v(xrx.vdd_core)

.control
run
write rx.raw
alter irep dc = 26.7u
alter erep gain = 200
alter iron dc = 100u
op
write mc_ir_op.raw v(repg) v(vcmt) v(rond) v(xrx.vdd_core)
alter @iaci[acmag] = 1
ac lin 1 {baseband} {baseband}
write mc_ir_ac_i.raw v(outip) v(outin) v(outqp) v(outqn)
alter @iaci[acmag] = 0
alter @iacq[acmag] = 1
ac lin 1 {baseband} {baseband}
write mc_ir_ac_q.raw v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
"""


def deck(folder, seed, vdd):
    """The rx deck with the kit's typical corner and mismatch, its own control block dropped."""
    lines = [
        f"* koumix whole receiver with mismatch, seed {seed}",
        f".lib {KIT} tt_mm",
        f".option seed={seed} reltol=1e-3",
        ".temp 27",
    ]
    source = (ROOT / "bench" / "rx.sp").read_text().splitlines()[1:]
    inside = False
    for line in source:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        if inside or word.startswith((".lib", ".end")):
            inside = inside and not word.startswith(".endc")
            continue
        if word.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        included = re.match(r"\.include\s+(\S+)", line.strip(), re.IGNORECASE)
        if included:
            line = f".include {(ROOT / 'bench' / included.group(1)).resolve()}"
        lines.append(line)
    path = folder / "mc_ir_rx.sp"
    path.write_text("\n".join(lines) + EXTRA.format(baseband=BASEBAND_HZ))
    return path


def start(folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    return spice.start(folder / "mc_ir_rx.sp", folder)


def port_deck(folder, seed, vdd):
    """The mc_ir bench's own deck on the same seed, run only for the RF port's resistance and capacitance."""
    (folder / "port_header.spice").write_text(
        f".lib {KIT} tt_mm\n.option seed={seed} reltol=1e-3\n.temp 27\n.param vdd={vdd}\n")
    cells = ["koumix_bias", "koumix_tca", "koumix_divider", "koumix_core", "koumix_opamp"]
    (folder / "port_cells.spice").write_text(
        "".join(f".include {ROOT / 'circuit' / (cell + '.spice')}\n" for cell in cells))
    os.environ["SIGNOFF_HEADER"] = str(folder / "port_header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "port_cells.spice")
    return mc_ir.deck(folder, stop=mc_ir.STOP_S, step=mc_ir.STEP_S)


def figures(folder):
    transient = raw.last(folder / "rx.raw", "transient")
    found = {"rx_ir_db": rx_post.figures(transient)["ir_db"]}
    level, vth = image.switch_level(folder / "mc_ir_op.raw")
    ron, beta = image.switch_beta(folder / "mc_ir_op.raw", level, supply="v(xrx.vdd_core)")
    resistance, capacitance = image.port_admittance(folder / "port" / "mc_ir_ac_rf.raw", 1 / LO_S)
    waveforms = image.lo_waveforms(transient, STOP_S, prefix="xrx.xcore")
    grid, lo = image.last_period(waveforms, LO_S, STOP_S)
    sample = {
        "level": level, "vth": vth, "ron": ron, "beta": beta,
        "resistance": resistance, "capacitance": capacitance, "grid": grid, "lo": lo,
        "off": image.switch_off_instants(waveforms, level, LO_S, START_S, spread=SPREAD_S),
        "on": image.switch_off_instants(waveforms, level, LO_S, START_S, spread=SPREAD_S, rising=True),
        "ratio": image.biquad_ratio(folder / "mc_ir_ac_i.raw", folder / "mc_ir_ac_q.raw", BASEBAND_HZ),
    }
    equation = image.sample_figures(sample, LO_S)
    found["equation_ir_db"] = equation.pop("ir_db")
    found["difference_db"] = found["equation_ir_db"] - found["rx_ir_db"]
    found.update(equation)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--vdd", type=float, default=1.4)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mc_ir_rx")
    parser.add_argument("--record", type=Path, help="also write the lines to this file, with the commit")
    options = parser.parse_args()

    waiting = list(options.seeds)
    running, finished = {}, {}
    while waiting or running:
        while waiting and len(running) < options.jobs:
            seed = waiting.pop(0)
            folder = options.out / f"seed_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            for name in ("rx.raw",) + image.RAW_FILES:
                (folder / name).unlink(missing_ok=True)
            deck(folder, seed, options.vdd)
            running[seed] = (start(folder), folder)
        for seed, (process, folder) in list(running.items()):
            pid, code, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                finished[seed] = (os.waitstatus_to_exitcode(code), folder, usage.ru_utime + usage.ru_stime)
                del running[seed]
        time.sleep(2)

    status = 0
    lines = []
    for seed in options.seeds:
        code, folder, cpu = finished[seed]
        try:
            path = folder / "mc_ir_rx.sp"
            spice.check(path, code, spice.log_path(path, folder).read_text())
            port = folder / "port"
            port.mkdir(exist_ok=True)
            spice.run(port_deck(port, seed, options.vdd), port)
            found = figures(folder)
        except (RuntimeError, raw.RawError, measure.MeasureError) as error:
            lines.append(f"seed {seed}: {error}")
            status = 1
            continue
        words = " ".join(f"{name} = {value:.4f}" for name, value in found.items())
        lines.append(f"seed {seed}: {words} cpu_s = {cpu:.0f}")
    print("\n".join(lines))
    if options.record:
        head = (f"generated by bench/mc_ir_rx.py on commit {tables.commit()}: the image-rejection equation "
                f"against the rx transient, tt_mm at {options.vdd} V, on the schematic")
        options.record.write_text("\n".join([head] + lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
