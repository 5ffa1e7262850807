.subckt hawkecho_replica vdd vss vq ng dump c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb in fb out vref

* quarter of the TIA inverter
xn0 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp0 out in vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* feedback, 4 Rf as four of the TIA's Rf in series, so the replica's residual scales with
* the TIA's and the drawn segments match Rf
xrf0 out f1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrf1 f1 f2 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrf2 f2 f3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrf3 f3 fb vss sky130_fd_pr__res_high_po_1p41 l=42.2

* quarter of the TIA's input capacitance, so the loop has the TIA's poles and margin
xcin in vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* injector at a quarter of the current on the same code
* sinks at w=2 l=4, a quarter of the main w=4 l=2 by length as well as width, because w=1
* sinks carried a narrow-width threshold that moved the output offset from +16 mV (ss_cold)
* to -13 mV (ff_hot); 3.3% less degeneration centres the offset over the corners
xinj vdd vss vq ng in dump c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb hawkecho_injector frac=0.25 wsink=2 lsink=4 rsink=0.967

* reference low-pass, 28 kHz
xrlp out vref vss sky130_fd_pr__res_high_po_0p35 l=560
xclp vref vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends hawkecho_replica
