* ILFD23 bias start-up

* supply ramp and enable
vramp ramp 0 pwl(0 0 10u {vdd})
rsupply ramp vdd_src 1
vdut_sense vdd_src vdd 0
ven en_src 0 pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 14.5u 0 14.5001u {vdd} 17u {vdd} 17.0001u 0 19.5u 0 19.5001u {vdd})
ren en_src en_in 1k
xbuf_en en_in 0 0 vdd_src vdd_src osc_en sky130_fd_sc_hd__buf_1

* code 32, held by kit buffers
rcode0 0 code_in0 1k
xbuf_code0 code_in0 0 0 vdd_src vdd_src code0 sky130_fd_sc_hd__buf_1
rcode1 0 code_in1 1k
xbuf_code1 code_in1 0 0 vdd_src vdd_src code1 sky130_fd_sc_hd__buf_1
rcode2 0 code_in2 1k
xbuf_code2 code_in2 0 0 vdd_src vdd_src code2 sky130_fd_sc_hd__buf_1
rcode3 0 code_in3 1k
xbuf_code3 code_in3 0 0 vdd_src vdd_src code3 sky130_fd_sc_hd__buf_1
rcode4 0 code_in4 1k
xbuf_code4 code_in4 0 0 vdd_src vdd_src code4 sky130_fd_sc_hd__buf_1
rcode5 vdd_src code_in5 1k
xbuf_code5 code_in5 0 0 vdd_src vdd_src code5 sky130_fd_sc_hd__buf_1

xdut osc_en code0 code1 code2 code3 code4 code5 i_dac i_neg v_tar v_inj i_buf vdd 0 ilfd_bias

* core mirror gates on i_dac, drains near 1 V
vdrain drain 0 1.0
vidac_sense drain idac_d 0
xcore_0 idac_d i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_1 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_2 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_3 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_4 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_5 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_6 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_7 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_8 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_9 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_10 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_11 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_12 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_13 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_14 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_15 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_16 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_17 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_18 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_19 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_20 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_21 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_22 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_23 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_24 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_25 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_26 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_27 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_28 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_29 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_30 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_31 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_32 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_33 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_34 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_35 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_36 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_37 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_38 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_39 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_40 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_41 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_42 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_43 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_44 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_45 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_46 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_47 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_48 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_49 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_50 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_51 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_52 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_53 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_54 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_55 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_56 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_57 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_58 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_59 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_60 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_61 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_62 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_63 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer tail gates on i_buf
vibuf_sense drain ibuf_d 0
xtail_0 ibuf_d i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_1 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_2 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_3 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_4 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_5 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_6 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_7 drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector's bias: level resistor and tail replica
vinj_sense v_inj inj_r 0
xinjr inj_r inj_d 0 sky130_fd_pr__res_high_po w=0.35 l=12
xinj inj_d inj_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
* TAR replica as in ilfd_negm, source at the cs level
vcs cs_level 0 0.8
xrep v_tar v_tar cs_level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_i_dac i_dac 0 10f
cw_i_buf i_buf 0 10f
cw_v_inj v_inj 0 10f
cw_v_tar v_tar 0 10f
cw_osc_en osc_en 0 10f
cw_code0 code0 0 10f
cw_code1 code1 0 10f
cw_code2 code2 0 10f
cw_code3 code3 0 10f
cw_code4 code4 0 10f
cw_code5 code5 0 10f

* Gear integration, because trapezoidal ringing on the sensed drain currents reads as a 2% ripple.
.option method=gear
.control
set num_threads=1
save i(vidac_sense) i(vibuf_sense) i(vinj_sense) i(vdut_sense) v(v_tar)
tran 1n 22u 0 2n

* convert to microamps
* The DAC diode is four of the sensed unit, so i_dac is read as four times one mirror device.
let idac = 4e6 * i(vidac_sense)
let ibuf = 2e6 * i(vibuf_sense)
let iinj = 1e6 * i(vinj_sense)
let idd = 1e6 * i(vdut_sense)

* sample the end of each enabled phase
* A run that stops short leaves a window empty, which then reads 0 uA and fails.
let w1 = (time ge 11.8u) * (time le 11.95u)
let w2 = (time ge 16.8u) * (time le 16.95u)
let w3 = (time ge 21.8u) * (time le 21.95u)
let s1 = mean(idac * w1) / max(mean(w1), 1e-9)
let s2 = mean(idac * w2) / max(mean(w2), 1e-9)
let s3 = mean(idac * w3) / max(mean(w3), 1e-9)
let settled = max(max(s1, s2), s3)

* require every start-up within 5% of the best
* The 10 uA floor sits well below code 32 at every corner and far above a dead cell, so a
* run in which no start-up succeeds cannot pass by agreeing with itself.
let started = 1
if settled lt 10
  let started = 0
end
if s1 lt 0.95 * settled
  let started = 0
end
if s2 lt 0.95 * settled
  let started = 0
end
if s3 lt 0.95 * settled
  let started = 0
end

* last time out of the 1% band after each enable edge
let out2 = (abs(idac - s2) gt 0.01 * s2) * (time ge 14.5u) * (time le 16.95u)
let out3 = (abs(idac - s3) gt 0.01 * s3) * (time ge 19.5u) * (time le 21.95u)
let settle2 = vecmax(out2 * time) - 14.5u
let settle3 = vecmax(out3 * time) - 19.5u
let settle_ns = 1e9 * max(settle2, settle3)
if started eq 0
  let settle_ns = 1e6
end

* end values and bias overhead
let wend = (time ge 21.8u) * (time le 21.95u)
let idac_ua = s3
let ibuf_ua = mean(ibuf * wend) / max(mean(wend), 1e-9)
let iinj_ua = mean(iinj * wend) / max(mean(wend), 1e-9)
let vtar_v = mean(v(v_tar) * wend) / max(mean(wend), 1e-9)
let ibias_ua = mean(idd * wend) / max(mean(wend), 1e-9) - idac_ua - ibuf_ua - iinj_ua
let woff = (time ge 14.3u) * (time le 14.45u)
let ioff_ua = mean(idd * woff) / max(mean(woff), 1e-9)
echo "idac_ramp_ua = $&s1"
echo "idac_enable1_ua = $&s2"
echo "idac_enable2_ua = $&s3"
echo "started = $&started"
echo "settle_ns = $&settle_ns"
echo "idac_ua = $&idac_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "iinj_ua = $&iinj_ua"
echo "vtar_v = $&vtar_v"
echo "ibias_ua = $&ibias_ua"
echo "ioff_ua = $&ioff_ua"
.endc
.end
