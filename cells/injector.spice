.subckt hawkecho_inv vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends hawkecho_inv

.subckt hawkecho_injector_unit vdd vss vq ng in dump sel selb wp=10 wn=4 lsink=2 rp=653 rn=540

* source, 650 kohm with 0.45 V across it at tt (vq 0.25 V), so gm*Rs is 8 (6.6 at ss_cold)
* and a unit gives 1.4 uS, close to 1/Rs
xrs vdd s vss sky130_fd_pr__res_high_po_0p35 l={rp}
xp d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* sink, 540 kohm with 0.37 V across it at tt for low noise, 145 mV inside saturation at ff_hot
xn d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xrn n vss vss sky130_fd_pr__res_high_po_0p35 l={rn}

* steering
xin d sel in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip d selb in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn d selb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp d sel dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hawkecho_injector_unit

.subckt hawkecho_injector_fixed vdd vss vq ng in dump sel selb wp=10 wn=4 lsink=2 rp=50.23 rn=41.54

* thirteen unit fingers on one source and one sink resistor, written finger by finger
* because the drawn fingers carry the unit's narrow-width threshold, which one wide
* device would not
xrs vdd s vss sky130_fd_pr__res_high_po_0p35 l={rp}
xp0 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp1 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp5 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp6 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp7 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp8 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp9 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp10 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp11 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp12 d vq s vdd sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

xn0 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn1 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn4 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn5 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn6 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn7 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn8 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn9 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn10 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn11 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn12 d ng n vss sky130_fd_pr__nfet_01v8 w={wn} l={lsink} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xrn n vss vss sky130_fd_pr__res_high_po_0p35 l={rn}

* steering, on for good
xin d sel in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip d selb in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn d selb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp d sel dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hawkecho_injector_fixed

.subckt hawkecho_sink_bias vdd vss vq ng0 ng1 ng

* master, four copies of a unit, so the diode's resistance adds little to the first section
xrs0 vdd s0 vss sky130_fd_pr__res_high_po_0p35 l=653
xp0 ng0 vq s0 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn0 ng0 ng0 n0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn0 n0 vss vss sky130_fd_pr__res_high_po_0p35 l=540
xrs1 vdd s1 vss sky130_fd_pr__res_high_po_0p35 l=653
xp1 ng0 vq s1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn1 ng0 ng0 n1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn1 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=540
xrs2 vdd s2 vss sky130_fd_pr__res_high_po_0p35 l=653
xp2 ng0 vq s2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 ng0 ng0 n2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn2 n2 vss vss sky130_fd_pr__res_high_po_0p35 l=540
xrs3 vdd s3 vss sky130_fd_pr__res_high_po_0p35 l=653
xp3 ng0 vq s3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 ng0 ng0 n3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3 n3 vss vss sky130_fd_pr__res_high_po_0p35 l=540

* two sections of 29 kHz each, so the trim steps leave the sink gates still
xr1 ng0 ng1 vss sky130_fd_pr__res_high_po_0p35 l=1100
xc1 ng1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr2 ng1 ng vss sky130_fd_pr__res_high_po_0p35 l=1100
* second plate smaller than the first, to make up for the sink gates on ng, which grew
* with the replica's w=2 l=4 sinks and had slowed start-up past 200 us (ff_hot_rchigh)
xc2 ng vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
.ends hawkecho_sink_bias

.subckt hawkecho_dump vdd vss dump

* diode-connected inverter at 1/8 of the TIA, so dump sits at the input's trip point
xn dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp0 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.5 ad=3.262 as=3.262 pd=23.08 ps=23.08
xp1 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.5 ad=3.262 as=3.262 pd=23.08 ps=23.08
.ends hawkecho_dump

.subckt hawkecho_code_lines vdd vss c4 c3 c2 c1 c0 trim c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb

* both code polarities, one set for the main and the replica array
xcode0b vdd vss c0 c0b hawkecho_inv
xcode0t vdd vss c0b c0t hawkecho_inv
xcode1b vdd vss c1 c1b hawkecho_inv
xcode1t vdd vss c1b c1t hawkecho_inv
xcode2b vdd vss c2 c2b hawkecho_inv
xcode2t vdd vss c2b c2t hawkecho_inv
xcode3b vdd vss c3 c3b hawkecho_inv
xcode3t vdd vss c3b c3t hawkecho_inv
xcode4b vdd vss c4 c4b hawkecho_inv
xcode4t vdd vss c4b c4t hawkecho_inv
xtrimb vdd vss trim trimb hawkecho_inv
xtrimt vdd vss trimb trimt hawkecho_inv
.ends hawkecho_code_lines

.subckt hawkecho_injector vdd vss vq ng in dump c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb frac=1 wsink=4 lsink=2 rsink=1

* fixed part, 26 units in two blocks of 13, steered to in for good to match the units' drains
xf_0 vdd vss vq ng in dump vdd vss hawkecho_injector_fixed wp={10*frac} wn={wsink} lsink={lsink} rp={50.23/frac} rn={41.54*rsink/frac}
xf_1 vdd vss vq ng in dump vdd vss hawkecho_injector_fixed wp={10*frac} wn={wsink} lsink={lsink} rp={50.23/frac} rn={41.54*rsink/frac}

* binary bits
xb4_0 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_1 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_2 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_3 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_4 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_5 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_6 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_7 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_8 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_9 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_10 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_11 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_12 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_13 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_14 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb4_15 vdd vss vq ng in dump c4t c4b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}

xb3_0 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_1 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_2 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_3 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_4 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_5 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_6 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb3_7 vdd vss vq ng in dump c3t c3b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}

xb2_0 vdd vss vq ng in dump c2t c2b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb2_1 vdd vss vq ng in dump c2t c2b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb2_2 vdd vss vq ng in dump c2t c2b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb2_3 vdd vss vq ng in dump c2t c2b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}

xb1_0 vdd vss vq ng in dump c1t c1b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}
xb1_1 vdd vss vq ng in dump c1t c1b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}

xb0_0 vdd vss vq ng in dump c0t c0b hawkecho_injector_unit wp={10*frac} wn={wsink} lsink={lsink} rp={653/frac} rn={540*rsink/frac}

* half unit, in during normal operation and dumped during the search
xh vdd vss vq ng in dump trimb trimt hawkecho_injector_unit wp={5*frac} wn={wsink} lsink={2*lsink} rp={1306/frac} rn={1080*rsink/frac}
.ends hawkecho_injector
