.subckt hawkecho_quadrature vdd vss in q4 q3 q2 q1 q0 trimt

* units of 5 x 5 um, 53 fF, so 31 steps cover +-0.83 pF of net capacitance from vdd
* every top plate on in and every bottom plate on its driver, so the total on in
* stays the same whatever the code

* bit 4, 16 units
xu4_0 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_1 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_2 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_3 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_4 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_5 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_6 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_7 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_8 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_9 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_10 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_11 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_12 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_13 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_14 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu4_15 in p4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bit 3, 8 units
xu3_0 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_1 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_2 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_3 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_4 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_5 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_6 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu3_7 in p3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bits 2 to 0
xu2_0 in p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu2_1 in p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu2_2 in p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu2_3 in p2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu1_0 in p1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu1_1 in p1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xu0_0 in p0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* half unit of its own 3.5 x 3.5 um plate, 27 fF, since no whole number of units makes half a step;
* at vss during the search and at vdd in service, so the search rounds
xuh in ph sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* plate drivers from the rippled vdd, on-resistance at ss_cold about 3% of the reactance of their units
* at 10 MHz (bit 4: 0.49 kohm up and 0.36 kohm down against 18.8 kohm), so a set plate follows vdd
xd4 vdd vss q4b p4 hawkecho_plate_driver wp=8 wn=2
xd3 vdd vss q3b p3 hawkecho_plate_driver wp=4 wn=1
xd2 vdd vss q2b p2 hawkecho_plate_driver wp=2 wn=0.5
* minimum nfet from here on, 2.7 kohm against 150 kohm and more
xd1 vdd vss q1b p1 hawkecho_plate_driver wp=1 wn=0.42
xd0 vdd vss q0b p0 hawkecho_plate_driver wp=0.5 wn=0.42
xdh vdd vss trimt ph hawkecho_plate_driver wp=0.42 wn=0.42

* bit complements for the drivers
xq4b vdd vss q4 q4b hawkecho_inv
xq3b vdd vss q3 q3b hawkecho_inv
xq2b vdd vss q2 q2b hawkecho_inv
xq1b vdd vss q1 q1b hawkecho_inv
xq0b vdd vss q0 q0b hawkecho_inv
.ends hawkecho_quadrature

.subckt hawkecho_plate_driver vdd vss a y wp=1 wn=0.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends hawkecho_plate_driver
