.subckt koumix_tca inp inn outp outn ibias vdd vss

* gate bias
* the diode is one of the pair's 30 units with 30 times its degeneration, so the pair runs at its current density
xmb ibias ibias sb vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 ad=1.914 as=1.914 pd=13.78 ps=13.78
xrsb1 sb sb1 vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrsb2 sb1 sb2 vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrsb3 sb2 vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrgp ibias gp vss sky130_fd_pr__res_high_po_0p35 l=19
xrgn ibias gn vss sky130_fd_pr__res_high_po_0p35 l=19

* input coupling
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=5 mult=5
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=5 mult=5

* input pair, about 1.5 mA a side
xmnp dp gp sp vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmnn dn gn sn vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.25 m=30 mult=30 ad=1.914 as=1.914 pd=13.78 ps=13.78

* degeneration, ten units in parallel
xrdp1 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp2 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp3 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp4 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp5 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp6 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp7 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp8 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp9 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdp10 sp vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn1 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn2 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn3 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn4 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn5 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn6 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn7 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn8 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn9 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7
xrdn10 sn vss vss sky130_fd_pr__res_high_po_5p73 l=0.7

* loads and common-mode feedback
* the loads run at about 1 V source-gate so that their noise stays well under the pair's
xmpp dp cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpn dn cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrcp dp cm vss sky130_fd_pr__res_high_po_0p35 l=7.1
xrcn dn cm vss sky130_fd_pr__res_high_po_0p35 l=7.1

* output coupling
xccp dp outp sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=4 mult=4
xccn dn outn sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=4 mult=4

.ends koumix_tca
