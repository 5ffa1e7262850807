.subckt hawkecho_core vdd vss in fb rin rfb vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref

xtia vdd vss in fb vtia hawkecho_tia
xcode vdd vss c4 c3 c2 c1 c0 trim c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb hawkecho_code_lines
xinj vdd vss vq ng in dump c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb hawkecho_injector
xrep vdd vss vq ng dump c4t c4b c3t c3b c2t c2b c1t c1b c0t c0b trimt trimb rin rfb rout vref hawkecho_replica
xsink vdd vss vq ng0 ng1 ng hawkecho_sink_bias
xdump vdd vss dump hawkecho_dump
xquad vdd vss in q4 q3 q2 q1 q0 trimt hawkecho_quadrature

* vq decoupling, no series resistor so the unit gates cannot couple ripple into vq
xcvq vq vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends hawkecho_core
