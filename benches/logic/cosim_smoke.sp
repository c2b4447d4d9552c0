ILFD23 trim search in d_cosim, digital smoke test

* Run from the project root after rtl/build_cosim.sh: ngspice -b benches/logic/cosim_smoke.sp
* The halved output is a fixed 450 MHz clock that counts 36 in each window against
* a target of 37. The floor stays below the target, so band 0 is kept, the search
* starts at code 1 and keeps every trial on its way up in steps of 4 codes, it ends
* at code 63, and both verify windows (codes 63 and 62) pass within 2 counts.

.option num_threads=1

* Clocks, enable and constant levels
vref ref_a 0 pulse(0 1.8 0 50p 50p 9.95n 20n)
vhalf half_a 0 pulse(0 1.8 0.3n 50p 50p 1.0611n 2.2222n)
ven en_a 0 pwl(0 0 100n 0 100.05n 1.8)
vlow low_a 0 0
vhigh high_a 0 1.8

aadc [ref_a half_a en_a low_a high_a] [ref_clk clk_half en low high] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* din = {win = 0, target = 37, div3 = 0, en, ref_clk, clk_half}, MSB first
atrim [low low
+      low low low low low low low low low low low low high low low high low high
+      low en ref_clk clk_half]
+     [band error ready div3_q osc_en inj_en code5 code4 code3 code2 code1 code0] trim
.model trim d_cosim simulation="build/cosim/ilfd_trim_cosim.so" delay=10p

adac [band error ready div3_q osc_en inj_en code5 code4 code3 code2 code1 code0]
+    [band_a error_a ready_a div3_q_a osc_en_a inj_en_a code5_a code4_a code3_a code2_a code1_a code0_a]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p

.control
set num_threads=1
save en_a osc_en_a inj_en_a ready_a error_a band_a code5_a code4_a code3_a code2_a code1_a code0_a
tran 50p 6u

meas tran osc_before find v(osc_en_a) at=99n
meas tran osc_after find v(osc_en_a) at=200n
meas tran ready_end find v(ready_a) at=6u
meas tran error_end find v(error_a) at=6u
meas tran band_end find v(band_a) at=6u
meas tran t_osc_en when v(osc_en_a)=0.9 rise=1
let code_end = 0
let bit_weight = 32
foreach name code5_a code4_a code3_a code2_a code1_a code0_a
  meas tran level find v($name) at=6u
  let code_end = code_end + bit_weight * (level gt 0.9)
  let bit_weight = bit_weight / 2
end
print code_end

if osc_before < 0.9 and osc_after > 0.9 and ready_end > 0.9 and error_end < 0.9 and band_end < 0.9 and code_end > 62.5
  echo "cosim_smoke: PASS osc_en rose after en, search ended ready in band 0 at code 63"
  quit 0
else
  echo "cosim_smoke: FAIL osc_en, ready, band or code not as expected"
  quit 1
end
.endc

.end
