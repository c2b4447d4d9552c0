ILFD23 toggle flip-flop at the smallest tank swing: followed frequency
.param fin=0.8e9 amp=0.054 enable=1

* bias block at code 63, where the tank's common mode is lowest
vbias vdd_bias 0 {vdd}
vcode code 0 {vdd}
ven en_src 0 {enable * vdd}
ren en_src osc_en 1k
xbias osc_en code code code code code code i_dac i_neg rep rep i_buf vdd_bias 0 ilfd_bias
cwdac i_dac 0 10f
cwneg i_neg 0 10f
cwbuf i_buf 0 10f

* tank common mode
* A replica of the core's DC path: both 4 kohm loads, the G2 tail (12 units
* of i_dac) and the pair's tail (24 units of i_neg), less the v_inj and v_tar
* currents, which reach cs from the bias block rather than through the loads.
* Its tails sit higher than the core's (1.16 V against 0.43 to 0.55 V at tt)
* and carry 3 to 6 % more, so it reads 35 to 120 mV under the core's level,
* which is the harder case for the CML pair's tail.
xrrp vdd_bias rep 0 sky130_fd_pr__res_high_po w=0.69 l=7.4
xrrn vdd_bias rep 0 sky130_fd_pr__res_high_po w=0.69 l=7.4
xrdac0 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac1 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac2 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac3 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac4 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac5 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac6 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac7 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac8 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac9 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac10 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac11 rep i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg0 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg1 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg2 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg3 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg4 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg5 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg6 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg7 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg8 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg9 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg10 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg11 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg12 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg13 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg14 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg15 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg16 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg17 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg18 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg19 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg20 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg21 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg22 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrneg23 rep i_neg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tank drive, 54 mV peak a side behind the tank's load
* The source impedance is the 4 kohm load alone. The gyrator's loss brings
* the passive tank down to 2.4 kohm a side at resonance (AC of the
* extracted core at tt, band 0, code 32, pair tail off), and the pair's
* negative conductance raises it again in oscillation, so the load is the
* more pessimistic choice for the buffer's input pole.
ecm cm 0 rep 0 1
vtp tp cm dc 0 sin(0 {amp} {fin} 0 0 0)
vtn tn cm dc 0 sin(0 {amp} {fin} 0 0 180)
xrsp tp outp 0 sky130_fd_pr__res_high_po w=0.69 l=7.4
xrsn tn outn 0 sky130_fd_pr__res_high_po w=0.69 l=7.4
cwp outp 0 10f
cwn outn 0 10f

* buffer and its loads on supplies of their own
vblk vdd_blk 0 {vdd}
vld vdd_ld 0 {vdd}
vcnt vdd_cnt 0 {vdd}
xdut outp outn i_buf osc_en out_p out_n clk_out clk_half vdd_blk 0 ilfd_buf

* LO loads
xlp out_p 0 0 vdd_ld vdd_ld lo_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd_ld vdd_ld lo_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
cwop lo_p 0 2f
cwon lo_n 0 2f

* counter clock load
xcnt clk_half 0 0 vdd_cnt vdd_cnt cnt_y sky130_fd_sc_hd__inv_1
cwh clk_half 0 10f

.control
set num_threads=1
save v(clk_half) v(vdd_blk)

* Step the tank from 0.8 GHz by 50 MHz and stop at the first step that
* clk_half does not follow at half the tank frequency. Each step settles for
* 6 ns and four tank cycles. At each of three levels (rises through vdd/2
* and 0.8 vdd, falls through 0.2 vdd) the edges are counted over 16 tank
* cycles from one tank cycle before that level's first edge, so that no
* edge sits on the window's ends. A step is followed when every count is 8.
* Counting on the samples leaves no failed measure behind.
set follow = 0
set nstep = 0
repeat 25
  let fnow = 0.8e9 + $nstep * 50e6
  alterparam fin = $&fnow
  reset
  let period = 1 / fnow
  let t0 = 6e-9 + 4 * period
  let tstop = t0 + 18 * period
  tran 2p $&tstop 0 5p
  let vsup = v(vdd_blk)[0]
  let npt = length(time)
  let tt = time[1,npt-1]
  let nok = 0
  foreach level 0.5 0.8 0.2
    let above = v(clk_half) gt $level * vsup
    if $level < 0.4
      let edges = (above[0,npt-2] - above[1,npt-1]) gt 0.5
    else
      let edges = (above[1,npt-1] - above[0,npt-2]) gt 0.5
    end
    let tfirst = vecmin(tt + (1 - (edges and (tt gt t0))))
    let inside = edges and (tt gt tfirst - period) and (tt le tfirst + 15 * period)
    let count = mean(inside) * length(inside)
    if abs(count - 8) < 0.5
      let nok = nok + 1
    end
    echo "  $&fnow Hz, level $level vdd: $&count edges"
  end
  if nok < 3
    break
  end
  let fghz = fnow / 1e9
  set follow = "$&fghz"
  let next = $nstep + 1
  set nstep = "$&next"
  destroy all
end
echo "follow_half_ghz = $follow"
.endc
.end
