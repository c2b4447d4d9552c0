* ILFD23 trim DAC MSB step

* supply and enable
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd en_in 1k
xbuf_en en_in 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1

* code 31 to 32 at 200 ns, through kit buffers with real edges
vlow code_low 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vhigh code_high 0 pwl(0 0 200n 0 200.1n {vdd})
xbuf_code0 code_low 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbuf_code1 code_low 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf_code2 code_low 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbuf_code3 code_low 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbuf_code4 code_low 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbuf_code5 code_high 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1

xdut osc_en code0 code1 code2 code3 code4 code5 i_dac i_neg v_tar v_inj i_buf vdd 0 ilfd_bias

* one core mirror device on i_dac, the other 27 as load
vdrain drain 0 1.0
vidac_sense drain idac_d 0
xcore idac_d i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload0 drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* other lines loaded as in use
vineg_sense drain ineg_d 0
xneg ineg_d i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegload drain i_neg 0 0 sky130_fd_pr__nfet_01v8 w=31 l=1 ad=8.99 as=8.99 pd=62.58 ps=62.58
xtail drain i_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=12.58 ps=12.58
xinjr v_inj inj_d 0 sky130_fd_pr__res_high_po w=0.35 l=12
xinj inj_d inj_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcs cs_level 0 0.8
xrep v_tar v_tar cs_level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear
.control
set num_threads=1
save i(vidac_sense) i(vineg_sense)
tran 0.1n 600n 0 0.2n

* settle to 0.1% of the new value
let idac = 4e6 * i(vidac_sense)
let ineg = 2e6 * i(vineg_sense)
meas tran idac_before avg idac from=180n to=199n
meas tran idac_after avg idac from=560n to=599n
meas tran ineg_before avg ineg from=180n to=199n
let out = (abs(idac - idac_after) gt 0.001 * idac_after) * (time ge 200n)
let settle_ns = 1e9 * (vecmax(out * time) - 200n)
let step_pct = 100 * (idac_after - idac_before) / idac_before
let ineg_dip = vecmin(ineg * (time ge 200n) + 1e6 * (time lt 200n))
let ineg_kick_pct = 100 * (ineg_before - ineg_dip) / ineg_before
echo "msb_step_pct = $&step_pct"
echo "msb_settle_ns = $&settle_ns"
echo "ineg_kick_pct = $&ineg_kick_pct"
.endc
.end
