hawkecho start-up of every self-biased node, supply ramped from zero in 10 us
.include $ROOT/cells/hawkecho.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wires.spice
.param code=16
vsup vsrc 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* supply first, then the self-biased nodes
save vdd in xdut.vtia xdut.vref xdut.rin xdut.xcore.rout
+ xdut.xcore.ng0 xdut.xcore.ng1 xdut.xcore.ng xdut.xcore.dump
+ xdut.nbias xdut.ncas xdut.vrst xdut.xbias.pgate outp outn vq
+ xdut.xdet.gatep xdut.xdet.gaten
* the record runs well past the slowest node (the sink gates) so that its last 50 us,
* taken as the final value, hold still to well under 1 mV
tran 0.5u 500u 0 0.5u
wrdata startup.txt vdd in xdut.vtia xdut.vref xdut.rin xdut.xcore.rout
+ xdut.xcore.ng0 xdut.xcore.ng1 xdut.xcore.ng xdut.xcore.dump
+ xdut.nbias xdut.ncas xdut.vrst xdut.xbias.pgate outp outn vq
+ xdut.xdet.gatep xdut.xdet.gaten
.endc
.end
