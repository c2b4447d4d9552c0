* ILFD23 core free-running in divide-by-2

* feed the supply and bias lines from bench sources
vdd vdd 0 {vdd}
iidac vdd i_dac 34u
iineg vdd i_neg 8.8u
iinj vdd v_inj 20u
vtar v_tar 0 1.3
xdd0 i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd1 i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2 i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd3 i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn0 i_neg i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 i_neg i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold injection off in divide-by-2 and the low band, LO inputs terminated
rinp inj_p 0 50
rinn inj_n 0 50
vinj inj_en 0 0
vdiv div3_q 0 0
vband band 0 0

* run the core with a few fF on each output
xcore inj_p inj_n outp outn div3_q band inj_en v_inj v_tar i_dac i_neg vdd 0 ilfd_core
cloadp outp 0 5f
cloadn outn 0 5f
.ic v(outp)=1.3 v(outn)=1.1

.control
set num_threads=1
save outp outn
tran 10p 60n 0 10p
let vdiff = v(outp) - v(outn)
meas tran diff_max max vdiff from=40n to=60n
meas tran diff_min min vdiff from=40n to=60n
let swing_mv = 500 * (diff_max - diff_min)
echo "swing_mv = $&swing_mv"
.endc
.end
