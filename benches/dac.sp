* ILFD23 trim DAC sweep

* supply and enable
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd en_in 1k
xbuf_en en_in 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1

* code inputs, set by the sweep below
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
rcode0 code_src0 code_in0 1k
rcode1 code_src1 code_in1 1k
rcode2 code_src2 code_in2 1k
rcode3 code_src3 code_in3 1k
rcode4 code_src4 code_in4 1k
rcode5 code_src5 code_in5 1k
xbuf_code0 code_in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbuf_code1 code_in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf_code2 code_in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbuf_code3 code_in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbuf_code4 code_in4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbuf_code5 code_in5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1

xdut osc_en code0 code1 code2 code3 code4 code5 i_dac i_neg v_tar v_inj i_buf vdd 0 ilfd_bias

* one core mirror device on i_dac, drain near 1 V
vdrain drain 0 1.0
vidac_sense drain idac_d 0
xcore idac_d i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* other outputs loaded as in use
vibuf_sense drain ibuf_d 0
xtail ibuf_d i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinjr v_inj inj_d 0 sky130_fd_pr__res_high_po w=0.35 l=12
xinj inj_d inj_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TAR replica as in ilfd_negm, source at the cs level
vcs cs_level 0 0.8
xrep v_tar v_tar cs_level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let vsupply = v(vdd_src)
set vhigh = $&vsupply
setplot const
let idac = vector(64) * 0 - 1
let ok = 0

* sweep every code, each from its own operating point
let code = 0
while code lt 64
  let bits = code
  let k = 0
  while k lt 6
    let bit = bits - 2 * floor(bits / 2)
    let level = bit * $vhigh
    alter vcode$&k dc = $&level
    let bits = floor(bits / 2)
    let k = k + 1
  end
  op
  if v(i_dac) gt 0.3
    let const.idac[code] = 4e6 * i(vidac_sense)
    let const.ok = const.ok + 1
  end
  setplot const
  let code = code + 1
end

* figures
let monotonic = 1
let max_step = 0
let n = 1
while n lt 64
  let step = 100 * (idac[n] - idac[n - 1]) / idac[n - 1]
  if step le 0
    let monotonic = 0
  end
  if step gt max_step
    let max_step = step
  end
  let n = n + 1
end
if ok lt 64
  let monotonic = 0
  let max_step = 1e6
end
let idac0 = idac[0]
let idac32 = idac[32]
let idac63 = idac[63]
let range_ratio = idac63 / idac0
echo "codes_solved = $&ok"
echo "idac0_ua = $&idac0"
echo "idac32_ua = $&idac32"
echo "idac63_ua = $&idac63"
echo "range_ratio = $&range_ratio"
echo "max_step_pct = $&max_step"
echo "monotonic = $&monotonic"
.endc
.end
