hawkecho bias block driving the post-amplifier tail and the detector's reset level
.include $ROOT/cells/postamp.spice
.include $ROOT/cells/detector.spice

* bias fed as in the channel's bench
vsup vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10meg
xdut vdd 0 ibias nbias ncas vrst hawkecho_bias

* post-amplifier on a supply of its own, inputs near the tia output level
vpost vddpost 0 {vdd}
xpost vddpost 0 inp inn outp outn nbias ncas hawkecho_postamp
vin vinq 0 {0.66*vdd/1.8}
rinp vinq inp 300
rinn vinq inn 300
cloadp outp 0 1p
cloadn outn 0 1p

* detector in reset, clock low
xdet vdd 0 outp outn vrst 0 vdd dec hawkecho_detector

.control
set num_threads=1
save vpost#branch vrst
* the detector's latches can leave the operating point doubtful, so both figures are
* averaged over the last 5 us of a 20 us transient
tran 20n 20u
meas tran tail avg i(vpost) from=15u to=20u
meas tran vrst_v avg v(vrst) from=15u to=20u
let tail_ua = -tail*1e6
echo "tail_ua = $&tail_ua"
echo "vrst_v = $&vrst_v"
.endc
.end
