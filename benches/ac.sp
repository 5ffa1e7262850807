hawkecho transimpedance, bandwidth and output offset at code 16
.include $ROOT/cells/hawkecho.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wires.spice
.param code=16
vsup vsrc 0 {vdd}
iin 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = 1000*(v(outp)-v(outn))
echo "offset_mv = $&offset"
ac dec 40 10k 1g
let zt = v(outp)-v(outn)
wrdata ac.txt zt
.endc
.end
