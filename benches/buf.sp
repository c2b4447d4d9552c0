ILFD23 buffer, duty cycle and current at 950 MHz
.param fin=950e6 amp=0.2 vcm=1.2 enable=1

* tank drive, 1 kohm source impedance per side
vtp tp 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vtn tn 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rtp tp outp 1k
rtn tn outn 1k
cwp outp 0 10f
cwn outn 0 10f

* buffer bias reference, as in the bias block
vref vref 0 {vdd}
iref vref i_buf 20u
xmr1 i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwb i_buf 0 10f

* supplies, block and loads apart
vblk vdd_blk 0 {vdd}
vld vdd_ld 0 {vdd}
vcnt vdd_cnt 0 {vdd}
ven en_src 0 {enable * vdd}
ren en_src osc_en 1k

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
save v(out_p) v(out_n) v(clk_out) v(clk_half) v(vdd_blk) i(vblk) i(vld)
tran 2p 26n 0 5p

* Count eight out_p cycles from 12 ns. The operating point is already the
* self-bias point, and a window at 60 ns reads within 0.01 % of this one.
let vmid = v(vdd_blk)[0] / 2
let ncyc = 8
let ok = 1
let duty_p = 0
let duty_n = 0
let side = 0

* measure duty of each output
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

* check clk_half over the out_p window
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

* average currents over the window
let iblk = 1
let ild = 1
meas tran iblk avg i(vblk) from=$&tstart to=$&tstop
meas tran ild avg i(vld) from=$&tstart to=$&tstop
let ibuf = -1e6 * iblk
let iload = -1e6 * ild
if iblk > 0 or ild > 0
  let ok = 0
end

* report worst duty, failing values if any measure missed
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
