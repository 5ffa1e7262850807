hawkecho core transimpedance from in to vtia - vref at code 16, loaded by the post-amplifier
* the post-amplifier and its bias are not cells of this configuration, so they are read here
.include $ROOT/cells/postamp.spice
.include $ROOT/cells/bias.spice
.include $ROOT/benches/levels.spice
.param code=16

* supply, quiet voltage, bias current and code pins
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
vtrim trim 0 0

* core with each loop closed as the top closes it
xcore vdd 0 in in rin rin vq c4 c3 c2 c1 c0 trim vtia vref hawkecho_core

* transducer and signal, post-amplifier as the load
ctrans in 0 5p
iin 0 in dc 0 ac 1
xpost vdd 0 vtia vref outp outn nbias ncas hawkecho_postamp
xbias vdd 0 ibias nbias ncas vrst hawkecho_bias
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
ac dec 10 100k 10meg
let zt = db(v(vtia)-v(vref))
meas ac zt_dbohm find zt at=1meg
.endc
.end
