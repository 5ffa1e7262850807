* hawkecho receive channel, analog top with the kit cells where the trim engine meets it
.subckt hawkecho vdd vss in outp outn ibias vq trim
+ code_in4 code_in3 code_in2 code_in1 code_in0 qcode_in4 qcode_in3 qcode_in2 qcode_in1 qcode_in0
+ eng_code4 eng_code3 eng_code2 eng_code1 eng_code0 eng_qcode4 eng_qcode3 eng_qcode2 eng_qcode1 eng_qcode0
+ eng_cmp_clk eng_cmp_rst dec

* code select: engine while trim is high, pins otherwise
xsel4 code_in4 eng_code4 trim vss vss vdd vdd code4 sky130_fd_sc_hd__mux2_1
xsel3 code_in3 eng_code3 trim vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1
xsel2 code_in2 eng_code2 trim vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1
xsel1 code_in1 eng_code1 trim vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1
xsel0 code_in0 eng_code0 trim vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1
xqsel4 qcode_in4 eng_qcode4 trim vss vss vdd vdd qcode4 sky130_fd_sc_hd__mux2_1
xqsel3 qcode_in3 eng_qcode3 trim vss vss vdd vdd qcode3 sky130_fd_sc_hd__mux2_1
xqsel2 qcode_in2 eng_qcode2 trim vss vss vdd vdd qcode2 sky130_fd_sc_hd__mux2_1
xqsel1 qcode_in1 eng_qcode1 trim vss vss vdd vdd qcode1 sky130_fd_sc_hd__mux2_1
xqsel0 qcode_in0 eng_qcode0 trim vss vss vdd vdd qcode0 sky130_fd_sc_hd__mux2_1

* detector held in reset, clock low, while trim is low
xtrimb trim vss vss vdd vdd trimb sky130_fd_sc_hd__inv_1
xrstg eng_cmp_rst trimb vss vss vdd vdd cmp_rst sky130_fd_sc_hd__or2_1
xclkg eng_cmp_clk trim vss vss vdd vdd cmp_clk sky130_fd_sc_hd__and2_1

* analog blocks
* each loop's feedback end joins its input here, so the loop deck can open it
xcore vdd vss in in rin rin vq code4 code3 code2 code1 code0 qcode4 qcode3 qcode2 qcode1 qcode0 trim vtia vref hawkecho_core
xpost vdd vss vtia vref outp outn nbias ncas hawkecho_postamp
xbias vdd vss ibias nbias ncas vrst hawkecho_bias
xdet vdd vss outp outn vrst cmp_clk cmp_rst dec hawkecho_detector

.ends hawkecho
