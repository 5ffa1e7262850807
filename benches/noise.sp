hawkecho input current noise at code 31
.include $ROOT/cells/hawkecho.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wires.spice
.param code=31
vsup vsrc 0 {vdd}
iin 0 in dc 0 ac 1

* poly resistor alone, to show that the kit's res_high_po makes thermal noise in .noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po_1p41 l=20
icheck 0 rcheck dc 0 ac 1
btemp tcheck 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* channel, plots noise1 and noise2
noise v(outp,outn) iin dec 40 100k 100meg

* resistor check against 4kTR
op
let kelvin = v(tcheck)+273.15
set kelvin = $&kelvin
ac lin 1 1meg 1meg
let ohms = real(v(rcheck))
set ohms = $&ohms
noise v(rcheck) icheck lin 1 1meg 1meg
setplot noise3
let ratio = onoise_spectrum*onoise_spectrum/(4*1.380649e-23*$kelvin*$ohms)
echo "res_thermal_ratio = $&ratio"

* no spectrum, so no figure, when the resistor is silent or noisier than 4kTR
if ratio > 0.95
  if ratio < 1.05
    setplot noise1
    wrdata noise.txt inoise_spectrum
  end
end
.endc
.end
