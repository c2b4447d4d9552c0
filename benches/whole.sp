ILFD23 whole divider with its trim search in d_cosim, divide-by-2 at 1.80 GHz

.include $ROOT/ip/ilfd_analog.spice
.param fin=1.8e9 alo=0.3

* supply, measured
vdd vdd 0 {vdd}

* LO, 300 mV peak per side behind 50 ohm
vlop lo_p 0 sin(0 {alo} {fin})
vlon lo_n 0 sin(0 {-alo} {fin})
rlop lo_p inj_p 50
rlon lo_n inj_n 50

* reference clock 50 MHz and enable. The reference feeds only the bridge into
* the logic, which makes its edges at vdd/2, so it is drawn as a sine: a
* pulse source's corners cut the time step four times a period, which made
* 300 ns of this deck 33% slower
vref ref_a 0 sin({vdd/2} {vdd/2} 50e6)
ven en_a 0 pwl(0 0 40n 0 40.1n {vdd})
vlow low_a 0 0
vhigh high_a 0 {vdd}

xdut inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd 0 ilfd_analog

* LO loads and the counter clock wire
xlp out_p 0 0 vdd vdd lo_load_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd vdd lo_load_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
cwh clk_half 0 10f

* logic interface: bridges with real edges, kit buffers into the analog pins
aadc [ref_a clk_half en_a low_a high_a] [ref_clk clk_half_d en low high] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* din = {win = 0, target = 36, div3 = 0, en, ref_clk, clk_half}, MSB first
atrim [low low
+      low low low low low low low low low low low low high low low high low low
+      low en ref_clk clk_half_d]
+     [band_d error ready div3_q_d osc_en_d inj_en_d code5_d code4_d code3_d code2_d code1_d code0_d] trim
.model trim d_cosim simulation="$ROOT/build/cosim/ilfd_trim_cosim.so" delay=10p

adac [band_d error ready div3_q_d osc_en_d inj_en_d code5_d code4_d code3_d code2_d code1_d code0_d]
+    [band_a error_a ready_a div3_q_a osc_en_a inj_en_a code5_a code4_a code3_a code2_a code1_a code0_a]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xb0 code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1 code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2 code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3 code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb4 code4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xb5 code5_a 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xbo osc_en_a 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1
xbi inj_en_a 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_1
xbd div3_q_a 0 0 vdd vdd div3_q sky130_fd_sc_hd__buf_1
xbb band_a 0 0 vdd vdd band sky130_fd_sc_hd__buf_1

* A functional run: the search's counts and the lock, not a measurement. A
* relative tolerance of 2e-3 and a 30 ps step take 28% less CPU than 1e-3 and
* 20 ps (700 ns of this deck); the comparison of the whole run at both
* settings is in the design notes (Whole-run time step)
.option reltol=2e-3

.control
set num_threads=1
set wr_singlescale
save lo_p out_p inj_en vdd ready_a error_a band_a code0_a code1_a code2_a code3_a code4_a code5_a vdd#branch
stop when v(ready_a) > 0.9
tran 30p 3.25u 0 30p

* run on for 250 ns after ready, which the lock detector needs, and stop there
* Deleting the breakpoint also clears the save list, so it is given again.
let t_end = time[length(time) - 1]
if t_end < 3.249e-6
  let t_limit = t_end + 250e-9
  delete all
  save lo_p out_p inj_en vdd ready_a error_a band_a code0_a code1_a code2_a code3_a code4_a code5_a vdd#branch
  stop when time > $&t_limit
  resume
  let t_end = time[length(time) - 1]
end
let t_at = t_end - 1e-12

* record the waveforms for the lock detector
wrdata whole.txt lo_p out_p inj_en ready_a

* report the search
meas tran ready_end find v(ready_a) at=$&t_at
meas tran error_end find v(error_a) at=$&t_at
meas tran t_inj when v(inj_en)=0.9 rise=1
let code_end = 0
let weight = 1
foreach bit code0_a code1_a code2_a code3_a code4_a code5_a
  meas tran level find v($bit) at=$&t_at
  let code_end = code_end + weight * (level gt 0.9)
  let weight = weight * 2
end
let ready_flag = ready_end gt 0.9
let error_flag = error_end gt 0.9
let t_inj_ns = t_inj * 1e9
meas tran band_level find v(band_a) at=$&t_at
let band_end = band_level gt 0.9
echo "code = $&code_end"
echo "band = $&band_end"
echo "ready = $&ready_flag"
echo "error = $&error_flag"
echo "inj_ns = $&t_inj_ns"

* average supply power once injection is on
let supply = -i(vdd) * v(vdd)
let t_from = t_inj + 50e-9
meas tran supply_avg avg supply from=$&t_from to=$&t_end
let power = supply_avg * 1e3
echo "power_mw = $&power"
.endc
.end
