hawkecho core transimpedance from in to vtia - vref at code 16, loaded by the post-amplifier
* the post-amplifier and its bias are not cells of this configuration, so they are read here
.include $ROOT/cells/postamp.spice
.include $ROOT/cells/bias.spice
.param code=16
.include $ROOT/benches/core_fixture.spice

* core with each loop closed as the top closes it
xcore vdd 0 in in rin rin vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref hawkecho_core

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
