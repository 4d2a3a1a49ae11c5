"""Op-amp 1 at the mixer outputs: its input offset over mismatch and the virtual ground it holds.

The receiver's uncalibrated IIP2 goes with both (Design failures, IIP2 with mismatch under the
settled reading): the blocker changes the DC current that the mixer carries between its virtual
grounds, so the output offset moves by a share that grows with the residue at the virtual ground.

Three ngspice runs at tt and 1.4 V, one thread each:
- the bias block alone, for the current that it sinks from op-amp 1 (ib_op1);
- COPIES op-amps at that current, each in unity gain with its own mismatch draw, for the spread of
  the input offset;
- one biquad with the core's shunt capacitors at its inputs (4 pF across, 2 pF to ground a side),
  for the differential impedance at the inputs at the 20 MHz blocker offset.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import measure, spice  # noqa: E402

KIT = spice.KIT
VDD = 1.4
VCM = 0.3 * VDD
COPIES = 80
SEED = 11

BIAS = f"""* bias block alone: the current it sinks from op-amp 1
.lib {KIT} tt
.include {ROOT}/circuit/koumix_bias.spice
vdd vdd 0 {VDD}
vop1 vdd ib1 0
vop2 vdd ib2 0
vop3 vdd ib3 0
vop4 vdd ib4 0
vtca ibt 0 0.6
xbias ibt ib1 ib2 ib3 ib4 vcm vdd 0 koumix_bias
.control
op
echo IB1 $&i(vop1) IB2 $&i(vop2)
.endc
.end
"""

IMPEDANCE = """* virtual-ground impedance of one biquad with the core's shunt capacitors
.lib {kit} tt
.include {root}/circuit/koumix_opamp.spice
.include {root}/circuit/koumix_biquad.spice
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ib1 ib1 0 {ib1}
ib2 ib2 0 {ib2}
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5
cacross inp inn 4p
cgroundp inp 0 2p
cgroundn inn 0 2p
cloadp outp 0 2p
cloadn outn 0 2p
xbq inp inn outp outn vcm ib1 ib2 vdd 0 koumix_biquad
.control
ac lin 3 10e6 30e6
let zd = v(inp) - v(inn)
meas ac zvg10 find vm(zd) at=10e6
meas ac zvg20 find vm(zd) at=20e6
echo Z10 $&zvg10 Z20 $&zvg20
.endc
.end
"""


def offset_deck(ib1, copies, seed):
    lines = [f"* op-amp 1 offset: {copies} copies in unity gain, each its own mismatch draw",
             f".option seed={seed}", f".lib {KIT} tt_mm", f".include {ROOT}/circuit/koumix_opamp.spice",
             f"vdd vdd 0 {VDD}", f"vcm vcm 0 {VCM}"]
    for k in range(copies):
        # the output drives the inverting input, as r1 closes op-amp 1 in the biquad
        lines += [f"iop{k} ib{k} 0 {ib1}", f"xop{k} inp{k} inn{k} outp{k} outn{k} vcm ib{k} vdd 0 koumix_opamp",
                  f"vfp{k} outp{k} inn{k} 0", f"vfn{k} outn{k} inp{k} 0"]
    lines += [".control", "op"] + [f"echo OFFSET {k} $&v(outp{k}) $&v(outn{k})" for k in range(copies)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(folder, name, deck):
    """One ngspice run in its own folder, with signoff's start-up settings; its printed lines."""
    (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / name / ".spiceinit").write_text(spice.SPICEINIT)
    path = folder / name / "deck.sp"
    path.write_text(deck)
    return spice.run(path, folder / name).splitlines()


def tagged(lines, tag):
    found = [line.split() for line in lines if line.startswith(tag + " ")]
    if not found:
        raise measure.MeasureError(f"no {tag} line in the run")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build/opamp1")
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)
    try:
        lines = run(options.out, "bias", BIAS)
        fields = tagged(lines, "IB1")[0]
        ib1, ib2 = float(fields[1]), float(fields[3])
        lines = run(options.out, "offset", offset_deck(ib1, options.copies, options.seed))
        rows = tagged(lines, "OFFSET")
        if len(rows) != options.copies:
            raise measure.MeasureError(f"{len(rows)} offsets printed for {options.copies} copies")
        offset = np.array([float(row[2]) - float(row[3]) for row in rows])
        lines = run(options.out, "impedance",
                       IMPEDANCE.format(kit=KIT, root=ROOT, vdd=VDD, vcm=VCM, ib1=ib1, ib2=ib2))
        fields = tagged(lines, "Z10")[0]
        z10, z20 = float(fields[1]), float(fields[3])
    except (measure.MeasureError, spice.SpiceError, ValueError, IndexError, OSError) as error:
        print(f"Error: opamp1: {error}", file=sys.stderr)
        return 1
    print(f"ib_op1_ua = {ib1 * 1e6:.2f}")
    print(f"copies = {options.copies}")
    print(f"seed = {options.seed}")
    print(f"offset_sigma_mv = {offset.std(ddof=1) * 1e3:.3f}")
    print(f"offset_largest_mv = {np.abs(offset).max() * 1e3:.3f}")
    print(f"zvg_10mhz_ohm = {z10:.1f}")
    print(f"zvg_20mhz_ohm = {z20:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
