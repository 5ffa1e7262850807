hawkecho second harmonic at 200 mVpp differential output and 5 MHz
.include $ROOT/cells/hawkecho.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wires.spice
.param code=16
.param iamp=5u
vsup vsrc 0 {vdd}
iin 0 in dc 0 ac 1 sin(0 {iamp} 5meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input sized from the small-signal gain for 100 mV differential peak
ac lin 1 5meg 5meg
let gain = abs(v(outp)-v(outn))
let amplitude = 0.1/gain
echo "input amplitude $&amplitude A for 100 mV differential peak"
alterparam iamp = $&amplitude
reset

tran 0.5n 1.4u 0 0.5n
let vdiff = v(outp)-v(outn)
wrdata hd2.txt vdiff
.endc
.end
