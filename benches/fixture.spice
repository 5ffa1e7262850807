* hawkecho in its bench: supply from 1 ohm, quiet vq through 1 kohm, ibias with 10 Mohm,
* 5 pF transducer, 1 pF ADC load on each output, code pins from the deck's code, the
* quadrature code at 16 and trim low
.include $ROOT/benches/levels.spice
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.param qcode=16
.param qbit4={floor(qcode/16)}
.param qbit3={floor(qcode/8)-2*floor(qcode/16)}
.param qbit2={floor(qcode/4)-2*floor(qcode/8)}
.param qbit1={floor(qcode/2)-2*floor(qcode/4)}
.param qbit0={qcode-2*floor(qcode/2)}

xdut vdd 0 in outp outn ibias vq trim cin4 cin3 cin2 cin1 cin0 qin4 qin3 qin2 qin1 qin0
+ 0 0 0 0 0 0 0 0 0 0 0 0 dec hawkecho

rsup vsrc vdd 1
ctrans in 0 5p
vqsrc vqq 0 {vq_level}
rvq vqq vq 1k
iib vdd ibias 10u
rib vdd ibias 10meg
cloadp outp 0 1p
cloadn outn 0 1p

vtrim trimq 0 0
rtrim trimq trim 100
vc4 c4q 0 {vdd*bit4}
rc4 c4q cin4 100
vc3 c3q 0 {vdd*bit3}
rc3 c3q cin3 100
vc2 c2q 0 {vdd*bit2}
rc2 c2q cin2 100
vc1 c1q 0 {vdd*bit1}
rc1 c1q cin1 100
vc0 c0q 0 {vdd*bit0}
rc0 c0q cin0 100
vq4 q4q 0 {vdd*qbit4}
rq4 q4q qin4 100
vq3 q3q 0 {vdd*qbit3}
rq3 q3q qin3 100
vq2 q2q 0 {vdd*qbit2}
rq2 q2q qin2 100
vq1 q1q 0 {vdd*qbit1}
rq1 q1q qin1 100
vq0 q0q 0 {vdd*qbit0}
rq0 q0q qin0 100
