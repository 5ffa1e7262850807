* hawkecho_core on its own: supply from 1 ohm, quiet vq through 1 kohm, ibias with
* 10 Mohm, code pins from the deck's code, the quadrature code at 16 and trim low
.include $ROOT/benches/levels.spice
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vqsrc vqq 0 {vq_level}
rvq vqq vq 1k
iib vdd ibias 10u
rib vdd ibias 10meg
vc4 c4 0 {vdd*floor(code/16)}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vq4 q4 0 {vdd}
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0
vtrim trim 0 0
