* transconductor g_m per side and the feedback resistor, for the gain of the model
vdd vdd 0 {vdd}

.include bias_standins.inc

* 100 ohm differential source
vsp srcp 0 dc 0 ac 0.5
esn srcn 0 srcp 0 -1
rsp srcp inp 50
rsn srcn inn 50

* outputs shorted to a fixed level through current sensors
xtca inp inn outp outn ib_tca vdd 0 koumix_tca
vcmout cmout 0 {0.3 * vdd}
visp outp cmout 0
visn outn cmout 0

* one feedback resistor of the biquad, 50 mV either side of vcm
xrf rfa rfb 0 sky130_fd_pr__res_high_po_1p41 l=20.5
vrfa rfa 0 {0.3 * vdd + 0.05}
vrfb rfb 0 {0.3 * vdd - 0.05}

.control
op
let rf_ohm = 0.1 / abs(i(vrfa))
print rf_ohm
ac lin 1 400e6 400e6
let gm_ms = abs(i(visp) / v(inp)) * 1e3
let gm_emf_ms = abs(i(visp) / v(srcp)) * 1e3
let gm_n_ms = abs(i(visn) / v(inn)) * 1e3
print gm_ms gm_emf_ms gm_n_ms
.endc
