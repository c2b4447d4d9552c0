* ILFD23 negative-gm pair with switched TAR

.subckt ilfd_negm outp outn cs div3_q div3_b v_tar i_neg vdd vss

* cross-coupled lvt pair
xnp outp outn cs vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ gm/Id near 14, starts the tank at code 0; scaled with the tail current
xnn outn outp cs vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78

* TAR in series with a MIM from cs, carrying no DC
* Out of the DC path its resistance is set by V_GS alone, and the tail keeps
* its headroom at ss_cold. At v_tar it runs at the replica's overdrive.
xtar cs gtar tm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm with the gate at vdd
xct1 tm vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.2 $ with xct2 about 1 pF, 90 ohm at 1.8 GHz
xct2 tm vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.2 $ the other half, mirrored

* TAR replica, one V_GS above cs at the 5 uA of v_tar
xrtar v_tar v_tar cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows the TAR's threshold

* TAR gate: vdd for divide-by-2, v_tar for divide-by-3
xdbp div3_b div3_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn div3_b div3_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgup gtar div3_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the gate to vdd
xgtn gtar div3_q v_tar vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes v_tar
xgtp gtar div3_b v_tar vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail on cs: 16 units of the fixed i_neg line, about 70 uA at tt
* The pair's share stays below the G2 tail at code 0, so the tank cannot latch.
xtn_0 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the i_neg diode in ilfd_bias, W=1 L=1
xtn_1 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_2 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_3 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_4 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_5 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_6 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_7 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_8 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_9 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_10 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_11 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_12 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_13 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_14 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn_15 cs i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divide-by-3 adds 8 units
xgxp gx div3_q i_neg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the i_neg line
xgxn gx div3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the extra units off
xtx_0 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_1 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_2 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_3 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_4 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_5 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_6 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_7 cs gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ilfd_negm
