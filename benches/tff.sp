ILFD23 toggle flip-flop through the buffer, 0.9 to 1.8 GHz
.param fin=0.9e9 amp=0.2 vcm=1.2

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

* supply and enable
vblk vdd_blk 0 {vdd}
ven en_src 0 {vdd}
ren en_src osc_en 1k

xdut outp outn i_buf osc_en out_p out_n clk_out clk_half vdd_blk 0 ilfd_buf

* LO and counter loads
xlp out_p 0 0 vdd_blk vdd_blk lo_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd_blk vdd_blk lo_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
xcnt clk_half 0 0 vdd_blk vdd_blk cnt_y sky130_fd_sc_hd__inv_1
cwh clk_half 0 10f

.control
set num_threads=1
save v(clk_out) v(clk_half) v(vdd_blk)

* Step 50 MHz from 0.9 GHz and stop at the first step that fails.
* Edges are counted on the sampled waveform rather than by meas, so a
* failing step leaves no failed measure behind.
set step = 0
set fmax = 0
set at1g1 = 0
repeat 19
  let fnow = 0.9e9 + $step * 50e6
  alterparam fin = $&fnow
  reset
  let tend = 10e-9 + 22 / fnow
  tran 2p $&tend 0 5p

  * count rising edges over 16 input periods after 10 ns
  let vmid = v(vdd_blk)[0] / 2
  let t0 = 10e-9 + 4 / fnow
  let t1 = t0 + 16 / fnow
  let npt = length(time)
  let tt = time[1,npt-1]
  let win = (tt gt t0) and (tt le t1)
  let hclk = v(clk_out) gt vmid
  let hhalf = v(clk_half) gt vmid
  let rclk = ((hclk[1,npt-1] - hclk[0,npt-2]) gt 0.5) and win
  let rhalf = ((hhalf[1,npt-1] - hhalf[0,npt-2]) gt 0.5) and win
  let nclk = mean(rclk) * length(rclk)
  let nhalf = mean(rhalf) * length(rhalf)
  let fghz = fnow / 1e9
  echo "step $&fghz GHz: clk_out $&nclk, clk_half $&nhalf rising edges"

  * keep the step if clk_half is exactly f/2
  if abs(nclk - 16) > 0.5 or abs(nhalf - 8) > 0.5
    break
  end
  set fmax = "$&fghz"
  if abs(fnow - 1.1e9) < 1e6
    set at1g1 = 1
  end
  let next = $step + 1
  set step = "$&next"
  destroy
end

echo "tff_ok = $at1g1"
echo "fmax_ghz = $fmax"
.endc
.end
