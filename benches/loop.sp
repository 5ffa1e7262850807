hawkecho tia and replica loop gains from a tian probe at each feedback node
.param code=16

.include $ROOT/benches/core_fixture.spice

* core with each loop's feedback end and input apart, joined through the probes
xcore vdd 0 in tiafb rin repfb vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref hawkecho_core

* probes, voltage in series and current into the gate side
vtiaprobe in tiafb dc 0 ac 0
itiaprobe 0 in dc 0 ac 0
vrepprobe rin repfb dc 0 ac 0
irepprobe 0 rin dc 0 ac 0

* transducer, post-amplifier, detector in reset, the top's wire loads as benches/wires.spice gives them, adc loads
ctrans in 0 5p
xpost vdd 0 vtia vref outp outn nbias ncas hawkecho_postamp
xbias vdd 0 ibias nbias ncas vrst hawkecho_bias
xdet vdd 0 outp outn vrst 0 vdd dec hawkecho_detector
cwvtia vtia 0 8.4f
cwvref vref 0 5.2f
cwoutp outp 0 28.6f
cwoutn outn 0 29.0f
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tia loop, voltage then current injection
alter @vtiaprobe[acmag]=1
ac dec 20 1k 10g
let tia_v = v(in)
let tia_i = i(vtiaprobe)
alter @vtiaprobe[acmag]=0
alter @itiaprobe[acmag]=1
ac dec 20 1k 10g
* tian: T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), positive at low frequency
let tia_loop = -1/(1-1/(2*(ac1.tia_i*v(in)-ac1.tia_v*i(vtiaprobe))+ac1.tia_v+i(vtiaprobe)))
alter @itiaprobe[acmag]=0

* replica loop
alter @vrepprobe[acmag]=1
ac dec 20 1k 10g
let rep_v = v(rin)
let rep_i = i(vrepprobe)
alter @vrepprobe[acmag]=0
alter @irepprobe[acmag]=1
ac dec 20 1k 10g
let replica_loop = -1/(1-1/(2*(ac3.rep_i*v(rin)-ac3.rep_v*i(vrepprobe))+ac3.rep_v+i(vrepprobe)))
let tia_loop = ac2.tia_loop
wrdata loop.txt tia_loop replica_loop
.endc
.end
