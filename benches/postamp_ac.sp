hawkecho post-amplifier gain at 1 MHz from vtia - vref to the outputs, driven by the core
* the core, bias and detector are not cells of this configuration, so they are read here
.include $ROOT/cells/core.spice
.include $ROOT/cells/tia.spice
.include $ROOT/cells/injector.spice
.include $ROOT/cells/quadrature.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/detector.spice
.param code=16
.include $ROOT/benches/core_fixture.spice

* core with each loop closed as the top closes it
xcore vdd 0 in in rin rin vq c4 c3 c2 c1 c0 q4 q3 q2 q1 q0 trim vtia vref hawkecho_core

* transducer and signal
ctrans in 0 5p
iin 0 in dc 0 ac 1

* post-amplifier, its bias, the detector in reset with its clock low and the adc loads
xpost vdd 0 vtia vref outp outn nbias ncas hawkecho_postamp
xbias vdd 0 ibias nbias ncas vrst hawkecho_bias
xdet vdd 0 outp outn vrst 0 vdd dec hawkecho_detector
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
ac dec 10 100k 10meg
let gain = db((v(outp)-v(outn))/(v(vtia)-v(vref)))
meas ac gain_db find gain at=1meg
.endc
.end
