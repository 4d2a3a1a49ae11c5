Koumix transconductor at 400 MHz with its bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/koumix_bias.spice
.include ../circuit/koumix_tca.spice
.param vdd=1.5
.param rload=1m

* supplies, the transconductor on its own
vdd vdd 0 {vdd}
vtca vddt 0 {vdd}

* bias with op-amp stand-ins
xbias ib_tca ib_op1 ib_op2 ib_op3 ib_op4 vcm vdd 0 koumix_bias
xop1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop3 ib_op3 ib_op3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xop4 ib_op4 ib_op4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 100 ohm differential source
vsp srcp 0 dc 0 ac 0.5
esn srcn 0 srcp 0 -1
rsp srcp inp 50
rsn srcn inn 50

xtca inp inn outp outn ib_tca vddt 0 koumix_tca

* outputs into 0.45 V through rload, with the current sensed
* rload is 1 milliohm for the short-circuit current and 50 ohm for the load share
vcmout cmout 0 0.45
rlp outp lp {rload}
rln outn ln {rload}
visp lp cmout 0
visn ln cmout 0
hsp np 0 visp 1
hsn nn 0 visn 1

.control
set num_threads=1

* headroom, vds - vdsat
op
let vov_np = @m.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vov_nn = @m.xtca.xmnn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtca.xmnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vov_pp = @m.xtca.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xtca.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vov_pn = @m.xtca.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xtca.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vov_m2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vov_m3 = @m.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_nmos_v = min(vov_np, vov_nn)
let margin_pmos_v = min(vov_pp, vov_pn)
let margin_core_v = min(vov_m2, vov_m3)
let margin_ib_tca_v = @m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_ib_op_v = @m.xbias.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm8.msky130_fd_pr__nfet_01v8[vdsat]
print margin_nmos_v margin_pmos_v margin_core_v margin_ib_tca_v margin_ib_op_v

* bias point
let id_pair_ma = @m.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let gm_device_ms = @m.xtca.xmnp.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let gm_core_ms = @m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let rb_ohm = v(xbias.ns) / @m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let vdrain_v = v(xtca.dp)
let vcm_v = v(vcm)
print id_pair_ma gm_device_ms gm_core_ms rb_ohm vdrain_v vcm_v

* supply current of the transconductor
tran 0.1n 20n
let idd_tca_ma = -mean(i(vtca)) * 1e3
print idd_tca_ma

* short-circuit current
ac lin 1 400e6 400e6
let isc = i(visp)
let gm_ms = abs(i(visp) / v(inp)) * 1e3
let gm_emf_ms = abs(i(visp) / v(srcp)) * 1e3
let cg_eq_db = 20 * log10(sqrt(2) / pi * gm_ms * 1e-3 * 5000 * 0.9)
let zin_ohm = abs(v(inp) / ((v(srcp) - v(inp)) / 50))

* g_m times the loop resistor stays constant where the gain follows resistor ratios
let gm_rb = gm_ms * 1e-3 * op1.rb_ohm
print gm_ms gm_emf_ms cg_eq_db gm_rb zin_ohm

* input-referred noise, the source resistors against the rest
noise v(np, nn) vsp lin 1 400e6 400e6 1
let src = onoise_rsp^2 + onoise_rsn^2
let nf_excess = onoise_spectrum^2 / src - 1
let nf_db = 10 * log10(1 + nf_excess)
print nf_excess nf_db

* 50 ohm load, then the output impedance from the two currents
alterparam rload=50
reset
ac lin 1 400e6 400e6
let i50 = i(visp)
let eta_tca = abs(i50 / ac1.isc)
let zout_ohm = abs(50 * i50 / (ac1.isc - i50))
print eta_tca zout_ohm
.endc
.end
