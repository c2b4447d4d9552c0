* ILFD23 gyrator active inductor

.subckt ilfd_gyrator outp outn i_dac div3_q band vdd vss

* G1: senses the tank, drives the inner nodes
xg1p xn outp tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, so f goes nearly as i_dac; kept at 8 um, so that the lower currents keep a current density near the old one and the corner spread with it
xg1n xp outn tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* G2: senses the inner nodes, drives the tank
xg2p outp xp tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as G1, so L_eq = C_x / gm^2
xg2n outn xn tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tails: 12 units each, 3 x i_dac
xt1_0 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the i_dac diode in ilfd_bias, W=1 L=1
xt1_1 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_2 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_3 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_4 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_5 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_6 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_7 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_8 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_9 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_10 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_11 tail1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_0 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_1 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_2 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_3 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_4 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_5 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_6 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_7 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_8 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_9 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_10 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_11 tail2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads set the common mode without CMFB
xrlp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=9.7 $ 5.1 kohm, about 0.48 V drop at mid code, tt: the old drop at the lower current
xrln vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xrxpa vdd xpr vss sky130_fd_pr__res_high_po w=0.69 l=6.53 $ 7.2 kohm in two halves drawn on two rows; G2 inputs near 1.44 V at mid code, tt
xrxpb xpr xp vss sky130_fd_pr__res_high_po w=0.69 l=6.53
xrxna vdd xnr vss sky130_fd_pr__res_high_po w=0.69 l=6.53
xrxnb xnr xn vss sky130_fd_pr__res_high_po w=0.69 l=6.53

* The tank capacitance is the devices' own and the drawn wiring's. The
* extracted core carries about 40 fF on each of outp, outn, xp and xn.

* fixed part of C_x, always inverted: lowers divide-by-2 at ff_cold, where
* band 1 at code 0 must stay 3% under 850 MHz
xcop vss xp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.82 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 14 fF
xcon vss xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.82 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_x raised for divide-by-3: channel at vss inverts, at vdd depletes
xcsp chan xp chan vss sky130_fd_pr__nfet_01v8 w=6 l=1.8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switched part of C_x, about 90 fF inverted; keeps divide-by-3 at ff_cold out of band 0's steepest codes
xcsn chan xn chan vss sky130_fd_pr__nfet_01v8 w=6 l=1.8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xchp chan div3_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ channel driver, div3_q low pulls it to vdd
xchn chan div3_q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band capacitance on C_x, lowers f by about 1.37 in either ratio
xcbp chb xp chb vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ band part for both ratios, about 225 fF inverted; sets the divide-by-2 bottom at ff_cold
xcbn chb xn chb vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc3p ch3 xp ch3 vss sky130_fd_pr__nfet_01v8 w=6 l=4.8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ extra band part in divide-by-3, where C_x is larger, about 240 fF inverted
xc3n ch3 xn ch3 vss sky130_fd_pr__nfet_01v8 w=6 l=4.8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbhp chb band vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ band low holds the channel at vdd
xbhn chb band vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3pa ch3 band vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND of band and div3_q
xb3pb ch3 div3_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3na ch3 band b3m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3nb b3m div3_q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ilfd_gyrator
