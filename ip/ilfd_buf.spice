* CML-to-CMOS buffer and toggle flip-flop
.subckt ilfd_buf outp outn i_buf osc_en out_p out_n clk_out clk_half vdd vss

* enable inverter
xmen_p en_b osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmen_n en_b osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail gate switch
* i_buf is a gate line with no DC current here, so an nfet pass gate driven
* to vdd passes its 0.75 V level in full.
xmsw i_buf osc_en tail_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff tail_g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 10 x 10 uA copies of the i_buf reference device
* Twice the first current into half the load keeps the swing and doubles
* the CML stage's bandwidth. At 50 uA its pole sat near 0.7 GHz.
xmt1 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt7 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt9 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt10 tail tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML pair
xmp dn outp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um2 gate: 7 mV input offset sigma, 6 fF on the tank
xmn dp outn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmp

* CML loads
xrlp vdd dn vss sky130_fd_pr__res_high_po w=0.35 l=6.25 $ 6.25 kohm: 0.6 V swing at 100 uA, 1 V low level at ss_cold
xrln vdd dp vss sky130_fd_pr__res_high_po w=0.35 l=6.25 $ matched to xrlp

* coupling capacitors
xccp dp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, six times the first stage's gate
xccn dn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xccp

* self-biased first stage, p side
* The nfet is low-threshold. With standard devices the two thresholds add
* up to about vdd at ss_cold (0.83 V and 0.91 V at 1.71 V), so the stage
* idled at 3.6 uA in weak inversion and its gain fell to 1.4 at 1.2 GHz.
* The foot and the pull-up park the output high when disabled, so the
* feedback resistor pulls the gate to vdd and no crowbar current flows.
xm1pp xp1 ap vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3:1 to xm1pn for a mid-rail threshold
xm1pn xp1 ap fp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two thirds of the standard-device width, about 10 uA at tt
xm1pf fp osc_en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice xm1pn, small drop
xm1pu xp1 osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pull-up only
xrfp xp1 ap vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm, 30 MHz corner with xccp

* self-biased first stage, n side
xm1np xn1 an vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as xm1pp
xm1nn xn1 an fn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm1pn
xm1nf fn osc_en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm1pf
xm1nu xn1 osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm1pu
xrfn xn1 an vss sky130_fd_pr__res_high_po w=0.35 l=107 $ as xrfp

* second stage, a copy of the first
* The copy keeps its foot, gated on, so its threshold tracks the first
* stage's bias point over corners. A plain inverter here cost 3 to 5 % of duty.
xm2pp xp2 xp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as xm1pp
xm2pn xp2 xp1 gp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm1pn
xm2pf gp vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm1pf
xm2np xn2 xn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as xm1pp
xm2nn xn2 xn1 gn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm1pn
xm2nf gn vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm1pf

* output drivers
xm3pp out_p xp2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2.5:1 centres the duty behind the lvt nfets, edges within 20 ps
xm3pn out_p xp2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 30 fF load in about 50 ps
xm3np out_n xn2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xm3pp
xm3nn out_n xn2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xm3pn

* flip-flop clock driver and its dummy
* The dummy loads xn2 as the clock driver loads xp2, so out_p and out_n keep
* equal duty. Without it they differed by 1 % at ss_cold.
xm3cp clk_out xp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one CLK pin and wire
xm3cn clk_out xp2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2.3:1 for equal edges
xm3dp dummy xn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm3cp
xm3dn dummy xn2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm3cn

* toggle flip-flop
xff clk_out d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
xfb q vss vss vdd vdd d sky130_fd_sc_hd__inv_1
xhalf q vss vss vdd vdd clk_half sky130_fd_sc_hd__buf_2

* wire estimates
cw1 tail vss 2f
cw2 dp vss 2f
cw3 dn vss 2f
cw4 ap vss 2f
cw5 an vss 2f
cw6 xp1 vss 2f
cw7 xn1 vss 2f
cw8 xp2 vss 2f
cw9 xn2 vss 2f
cw10 clk_out vss 2f
cw11 dummy vss 4f $ CLK pin and wire of clk_out
cw12 q vss 2f
cw13 d vss 2f
.ends ilfd_buf
