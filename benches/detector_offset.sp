hawkecho detector input-referred offset, one differential step a decision period from -6 to +6 mV
* the bias block is not a cell of this configuration, so it is read here
.include $ROOT/cells/bias.spice
.param cm=0.18
.param first=-6m
.param step=0.25m

xdut vdd 0 inp inn vrst clk rst dec hawkecho_detector
xbias vdd 0 ibias nbias ncas vrst hawkecho_bias
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
iib vdd ibias 10u
rib vdd ibias 10meg

* post-amplifier outputs and the ADC load
* period k steps by first + k step, and floor() moves only while the window is shut
vwindow window 0 pulse(0 1 249.5n 1n 1n 499n 1u)
bsrcp srcp 0 v = {cm} + 0.5 * v(window) * ({first} + {step} * floor(time / 1u))
bsrcn srcn 0 v = {cm} - 0.5 * v(window) * ({first} + {step} * floor(time / 1u))
rinp srcp inp 2.3k
rinn srcn inn 2.3k
cinp inp 0 1p
cinn inn 0 1p

* engine phases in 62.5 ns clocks, time 0 at clock 12: reset over clocks 12 to 14,
* the step from clock 0 to clock 8, clk high over clock 7
vreset rstq 0 pulse({vdd} 0 187n 1n 1n 811.5n 1u)
rrst rstq rst 100
vclk clkq 0 pulse(0 {vdd} 687n 1n 1n 61.5n 1u)
rclk clkq clk 100

.control
set num_threads=1
* the default reltol of 1e-3 flips decisions within about a millivolt of the trip point
option reltol=1e-4
set wr_singlescale
set wr_vecnames
save inp inn clk rst dec
tran 0.1n 49.1u 0 2n
let vdiff = v(inp) - v(inn)
wrdata detector_offset.txt vdiff v(clk) v(rst) v(dec)
.endc
.end
