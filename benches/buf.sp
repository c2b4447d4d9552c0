ILFD23 buffer at the smallest tank swing: followed frequency, duty and current
.param fin=950e6 amp=0.054 enable=1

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
save v(out_p) v(out_n) v(clk_out) v(clk_half) v(vdd_blk) v(rep) i(vblk) i(vld)
tran 2p 26n 0 5p

* Count eight out_p cycles from 12 ns. The operating point is already the
* self-bias point, and a window at 60 ns reads within 0.3 % of duty of this
* one at tt and ss_cold.
let vmid = v(vdd_blk)[0] / 2
let vcm = v(rep)[0]
let ncyc = 8
let ok = 1
let duty_p = 0
let duty_n = 0
let side = 0

* duty of each output
foreach node out_p out_n
  let side = side + 1
  let tfirst = -1
  let tend = -1
  meas tran tfirst when v($node)=$&vmid rise=1 td=12n
  meas tran tend when v($node)=$&vmid rise=9 td=12n
  if tfirst < 0 or tend <= tfirst
    let ok = 0
  end
  let high = 0
  let k = 1
  while k <= ncyc
    let trise = -1
    let tfall = -1
    meas tran trise when v($node)=$&vmid rise=$&k td=12n
    meas tran tfall when v($node)=$&vmid fall=$&k td=$&tfirst
    if trise < 0 or tfall < trise
      let ok = 0
    end
    let high = high + tfall - trise
    let k = k + 1
  end
  if ok = 0
    let tend = tfirst + 1
  end
  if side = 1
    let duty_p = 100 * high / (tend - tfirst)
    let tstart = tfirst
    let tstop = tend
  else
    let duty_n = 100 * high / (tend - tfirst)
  end
end

* clk_half over the out_p window
* The fifth rise lands after the window. If it is missing, the failed
* measure voids the run.
let period = (tstop - tstart) / ncyc
let nhalf = 0
let halfok = 1
let tprev = -1
let k = 1
while k <= ncyc / 2 + 1
  let th = -1
  meas tran th when v(clk_half)=$&vmid rise=$&k td=$&tstart
  if th > 0 and th <= tstop
    let nhalf = nhalf + 1
    if tprev > 0
      if abs(th - tprev - 2 * period) > 0.1 * period
        let halfok = 0
      end
    end
    let tprev = th
  end
  let k = k + 1
end
if nhalf <> ncyc / 2
  let halfok = 0
end

* mean currents over the window
let iblk = 1
let ild = 1
meas tran iblk avg i(vblk) from=$&tstart to=$&tstop
meas tran ild avg i(vld) from=$&tstart to=$&tstop
let ibuf = -1e6 * iblk
let iload = -1e6 * ild
if iblk > 0 or ild > 0
  let ok = 0
end

* worst duty, failing values if any measure missed
let worst = duty_p
if abs(duty_n - 50) > abs(duty_p - 50)
  let worst = duty_n
end
if ok = 0
  let worst = 0
  let duty_p = 0
  let duty_n = 0
  let halfok = 0
  let ibuf = -1
  let iload = -1
end
echo "duty_pct = $&worst"
echo "duty_p_pct = $&duty_p"
echo "duty_n_pct = $&duty_n"
echo "half_ok = $&halfok"
echo "ibuf_ua = $&ibuf"
echo "iload_ua = $&iload"
echo "tank_cm_v = $&vcm"

* 20 to 80 % edges of both outputs, third cycle after 20 ns
let v20 = 0.2 * v(vdd_blk)[0]
let v80 = 0.8 * v(vdd_blk)[0]
let skew = 0
foreach node out_p out_n
  meas tran tr20 when v($node)=$&v20 rise=3 td=20n
  meas tran tr80 when v($node)=$&v80 rise=1 td=$&tr20
  meas tran tf80 when v($node)=$&v80 fall=3 td=20n
  meas tran tf20 when v($node)=$&v20 fall=1 td=$&tf80
  let rise_ps = 1e12 * (tr80 - tr20)
  let fall_ps = 1e12 * (tf20 - tf80)
  echo "$node: rise $&rise_ps ps, fall $&fall_ps ps"
  if abs(rise_ps - fall_ps) > skew
    let skew = abs(rise_ps - fall_ps)
  end
end
echo "edge_skew_ps = $&skew"
destroy all

* Step the tank from 0.8 GHz by 50 MHz and stop at the first step that
* out_p does not follow. Each step settles for 6 ns and four cycles. At each
* of three levels (rises through vdd/2 and 0.8 vdd, falls through 0.2 vdd)
* the edges are counted over 16 cycles from half a cycle before that
* level's first edge, so that no edge sits on the window's ends. A step is
* followed when every count is 16, which also asks for a full swing in
* every cycle. Counting on the samples leaves no failed measure behind.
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
    let above = v(out_p) gt $level * vsup
    if $level < 0.4
      let edges = (above[0,npt-2] - above[1,npt-1]) gt 0.5
    else
      let edges = (above[1,npt-1] - above[0,npt-2]) gt 0.5
    end
    let tfirst = vecmin(tt + (1 - (edges and (tt gt t0))))
    let inside = edges and (tt gt tfirst - period / 2) and (tt le tfirst + 15.5 * period)
    let count = mean(inside) * length(inside)
    if abs(count - 16) < 0.5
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
echo "follow_out_ghz = $follow"

* power down with osc_en low
alterparam enable = 0
reset
tran 10p 5n
let ioff = 1
meas tran ioff avg i(vblk) from=3n to=5n
let ioff_ua = -1e6 * ioff
let vhigh = 0.9 * v(vdd_blk)[0]
let vlow = 0.1 * v(vdd_blk)[0]
let npt = length(time)
let offok = 1
foreach node out_p out_n clk_out clk_half
  let vend = v($node)[npt-1]
  if vend > vlow and vend < vhigh
    let offok = 0
  end
end
if ioff > 0
  let ioff_ua = -1
  let offok = 0
end
echo "ioff_ua = $&ioff_ua"
echo "off_ok = $&offok"
.endc
.end
