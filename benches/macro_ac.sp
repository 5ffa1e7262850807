hawkecho transimpedance at 1 MHz on the macro's extraction, blocks and top wiring alike
.include $ROOT/cells/hawkecho.spice
.include $ROOT/benches/fixture.spice
.param code=16
vsup vsrc 0 {vdd}
iin 0 in dc 0 ac 1

.control
set num_threads=1
ac dec 10 100k 10meg
let zt = db(v(outp)-v(outn))
meas ac zt_dbohm find zt at=1meg
.endc
.end
