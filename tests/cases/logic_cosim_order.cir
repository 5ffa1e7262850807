* d_cosim bit order of the engine library, run from the project's root after make logic

* start edge at 250.5 ns (clock 8 of period 0); dec high through the in-phase search, low after
vclk clkq 0 pulse(0 1.8 0 1n 1n 30.25n 62.5n)
vrstn rstq 0 pwl(0 0 100n 0 101n 1.8)
vtrim trimq 0 pwl(0 0 200n 0 201n 1.8)
vdec decq 0 pwl(0 1.8 20.876u 1.8 20.877u 0)

ain [clkq rstq trimq decq] [clk rst_n trim dec] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9)
aengine [clk rst_n trim dec] [code4 code3 code2 code1 code0 qcode4 qcode3 qcode2 qcode1 qcode0 cmp_clk cmp_rst done] engine
.model engine d_cosim(simulation="build/logic/hawkecho_logic.so")
aout [code4 code3 code2 code1 code0 qcode4 qcode3 qcode2 qcode1 qcode0 cmp_clk cmp_rst done] [vcode4 vcode3 vcode2 vcode1 vcode0 vqcode4 vqcode3 vqcode2 vqcode1 vqcode0 vcmp_clk vcmp_rst vdone] from_logic
.model from_logic dac_bridge(out_low=0 out_high=1)

.control
set num_threads=1
tran 1n 41.6u
* middle of edges 0, 4, 15, 65, 392, 394 and 652
foreach at 0.2815u 0.5315u 1.2190u 4.3440u 24.7815u 24.9065u 41.0315u
  meas tran level_code4 find v(vcode4) at=$at
  meas tran level_code3 find v(vcode3) at=$at
  meas tran level_code2 find v(vcode2) at=$at
  meas tran level_code1 find v(vcode1) at=$at
  meas tran level_code0 find v(vcode0) at=$at
  meas tran level_qcode4 find v(vqcode4) at=$at
  meas tran level_qcode3 find v(vqcode3) at=$at
  meas tran level_qcode2 find v(vqcode2) at=$at
  meas tran level_qcode1 find v(vqcode1) at=$at
  meas tran level_qcode0 find v(vqcode0) at=$at
  meas tran level_cmp_clk find v(vcmp_clk) at=$at
  meas tran level_cmp_rst find v(vcmp_rst) at=$at
  meas tran level_done find v(vdone) at=$at
  echo "@outputs $at $&level_code4 $&level_code3 $&level_code2 $&level_code1 $&level_code0 $&level_qcode4 $&level_qcode3 $&level_qcode2 $&level_qcode1 $&level_qcode0 $&level_cmp_clk $&level_cmp_rst $&level_done"
end
meas tran done_rise when v(vdone)=0.5 rise=1
echo "@done $&done_rise"
.endc
.end
