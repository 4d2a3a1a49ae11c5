"""Image rejection of one mismatch sample, from its LO switch-off instants and its biquads."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from koumix import image, measure, model, raw, spice  # noqa: E402

CLOCK_S = 1.25e-9
LO_S = 2 * CLOCK_S
SETTLE_S = 5e-9
STOP_S = 15e-9
STEP_S = 2e-12
BASEBAND_HZ = 1e6

BODY = """
.param tclk={clock}

* separate supplies, as the straps of the top level
vddd vdd_div 0 {{vdd}}
vddc vdd_core 0 {{vdd}}
vddb vdd_bb 0 {{vdd}}
vddbias vdd_bias 0 {{vdd}}

* 50 ohm clock with 40 ps edges, starting high so that lo0 holds until the first falling edge
vclk clksrc 0 pulse({{vdd}} 0 0.3n 40p 40p {{tclk/2-40p}} {{tclk}})
rclk clksrc clk 50

xbias ib_tca ib_op1 ib_op2 ib_op3 ib_op4 vcm vdd_bias 0 koumix_bias
xdiv clk ph0 ph90 ph180 ph270 vdd_div 0 koumix_divider
xcore ph0 ph90 ph180 ph270 rfp rfn bip bin bqp bqn vdd_core 0 koumix_core
xbqi bip bin outip outin vcm ib_op1 ib_op2 vdd_bb 0 koumix_biquad
xbqq bqp bqn outqp outqn vcm ib_op3 ib_op4 vdd_bb 0 koumix_biquad

* the transconductor on a quiet 100 ohm source
xtca inp inn rfp rfn ib_tca vdd_tca 0 koumix_tca
vddt vdd_tca 0 {{vdd}}
rsp inp 0 50
rsn inn 0 50

* wire loads between blocks and next stage as at the top level
cwrfp rfp 0 40f
cwrfn rfn 0 40f
cwbip bip 0 30f
cwbin bin 0 30f
cwbqp bqp 0 30f
cwbqn bqn 0 30f
cwvcm vcm 0 50f
clip outip 0 2p
clin outin 0 2p
clqp outqp 0 2p
clqn outqn 0 2p

* baseband test currents, ac only
iaci bin bip dc 0 ac 1
iacq bqn bqp dc 0 ac 1
iacrf rfn rfp dc 0 ac 0

* switch threshold at 100 nA per square and vds of 50 mV, source at a copy of vcm
ecm vcmt 0 vcm 0 1
xrep repd repg vcmt 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
irep 0 repd 26.7u
vrepr repr vcmt 0.05
erep repg 0 repd repr 200
crep repd 0 1p

* on-resistance of one switch with its gate at the supply
xron rond vdd_core vcmt 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=42.3 ps=42.3
iron 0 rond 100u

* divider state with lo0 asserted and the clock high, held through the operating point
.ic v(xdiv.mq)={{vdd}} v(xdiv.mqb)=0 v(xdiv.sq)=0 v(xdiv.sqb)={{vdd}}

.control
* the replica's loop stalls the transient, so it is read in an operating point and then switched off
op
write mc_ir_op.raw v(repg) v(vcmt) v(rond) v(vdd_core)
alter irep dc = 0
alter iron dc = 0
alter erep gain = 0

save v(xcore.lo0) v(xcore.lo90) v(xcore.lo180) v(xcore.lo270)
tran 1p {stop} 0 {step}
write mc_ir_tran.raw

* the core's supply is dropped for the ac runs, so that every switch is off and the
* quads load both biquads alike; a frozen divider would leave one pair on.
alter vddc dc = 0
save v(outip) v(outin) v(outqp) v(outqn)
alter @iacq[acmag] = 0
ac lin 1 {baseband} {baseband}
write mc_ir_ac_i.raw
alter @iacq[acmag] = 1
alter @iaci[acmag] = 0
ac lin 1 {baseband} {baseband}
write mc_ir_ac_q.raw

* rf port with every switch off, for the time constant of the lo gaps
alter @iacq[acmag] = 0
alter @iacrf[acmag] = 1
save v(rfp) v(rfn)
ac lin 1 {lo} {lo}
write mc_ir_ac_rf.raw
.endc
"""


def deck(folder, stop, step):
    header = spice.head("mc_ir", ["koumix_biquad"])
    body = BODY.format(clock=CLOCK_S, stop=stop, step=step, baseband=BASEBAND_HZ, lo=1 / LO_S)
    path = folder / "mc_ir.sp"
    path.write_text("\n".join(header) + "\n" + body + ".end\n")
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        bar = image.bar_db(os.environ)
        for name in image.RAW_FILES:
            (folder / name).unlink(missing_ok=True)
        spice.run(deck(folder, stop=STOP_S, step=STEP_S), folder)
        sample = image.read_sample(folder, LO_S, SETTLE_S, STOP_S, BASEBAND_HZ)
        found = image.sample_figures(sample, LO_S)

        # the sample's Q errors through the compiled model, with its other parameters at their defaults:
        # image rejection is a ratio of the two channels, so the gain and poles that they share drop out
        errors = {"gain_q": found["q_gain_error_db"], "phase_q": found["q_phase_error_deg"]}
        ir_model_db = model.image_rejection_db(folder, errors, BASEBAND_HZ)
        verdict = image.meets(ir_model_db, bar)
    except (RuntimeError, raw.RawError, measure.MeasureError) as error:
        print(f"Error: mc_ir bench: {error}")
        return 1
    print(f"switch_vth_v = {sample['vth']:.4f}")
    print(f"switch_level_v = {sample['level']:.4f}")
    print(f"switch_ron_ohm = {sample['ron']:.3f}")
    print(f"port_r_ohm = {sample['resistance']:.1f}")
    print(f"port_c_ff = {sample['capacitance'] * 1e15:.2f}")
    found["ir_equation_db"] = found.pop("ir_db")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"ir_db = {ir_model_db:.4f}")
    print(f"ir_ok = {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
