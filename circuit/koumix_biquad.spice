.subckt koumix_biquad inp inn outp outn vcm ib1 ib2 vdd vss

* lossy integrator at the mixer outputs
* c_1 is one unit smaller than c_2 to take back the q that the op-amps'
* excess phase adds, and the unit edge centres the corner.
xop1 inn inp midp midn vcm ib1 vdd vss koumix_opamp
xr1p midp inp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1n midn inn vss sky130_fd_pr__res_high_po_1p41 l=20.5
xc1p midp inp sky130_fd_pr__cap_mim_m3_1 w=20.06 l=20.06 m=13 mult=13
xc1n midn inn sky130_fd_pr__cap_mim_m3_1 w=20.06 l=20.06 m=13 mult=13

* second integrator
xop2 sumn sump outp outn vcm ib2 vdd vss koumix_opamp
xr2pa midp r2p vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr2pb r2p sump vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr2na midn r2n vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr2nb r2n sumn vss sky130_fd_pr__res_high_po_1p41 l=20.5
xc2p outp sump sky130_fd_pr__cap_mim_m3_1 w=20.06 l=20.06 m=14 mult=14
xc2n outn sumn sky130_fd_pr__cap_mim_m3_1 w=20.06 l=20.06 m=14 mult=14

* outer feedback, crossed for negative feedback
xrfp outn inp vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrfn outp inn vss sky130_fd_pr__res_high_po_1p41 l=20.5
.ends koumix_biquad
