* ILFD23 tail-injection pair

.subckt ilfd_inj inj_p inj_n outp outn v_inj div3_q div3_b inj_en vdd vss

* bias: the tail mirrors the 20 uA line, the gates sit a level step above
xlev v_inj v_tail vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 12 kohm, 0.25 V: keeps the tail in saturation with the LO off
xrep v_tail v_tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail t v_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 x the line, 60 uA at tt; to vss, for the cascodes' headroom
xcres1 v_inj vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.2 $ holds the gates' level against the LO that the gate resistors pass
xcres2 v_tail vss sky130_fd_pr__cap_mim_m3_1 w=14 l=17.2 $ holds the mirrors' gate

* LO coupling and gate bias
xccp gp inj_p sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8 $ 128 fF, several times the gate node; the bottom plate's parasitic on the LO
xccn gn inj_n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8
xrbp v_inj gp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, far above the coupling's 0.7 kohm at 1.8 GHz
xrbn v_inj gn vss sky130_fd_pr__res_high_po w=0.35 l=10

* LO pair on the tail
xm1 d1 gp t vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switches fully with the LO at the gate
xm2 d2 gn t vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drain steering: injection on, m1 to outp and m2 to dx; off, both to vdd
* Each drain also has an idle cascode to the other output, so that what the
* LO couples through the off cascodes reaches outp and dx from both drains
* alike and cancels.
xc1o outp inj_en d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so its V_GS holds d near 0.85 V, under outp's lowest swing
xc1v vdd en_pb d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1x dx vss d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2x dx inj_en d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2v vdd en_pb d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2o outp vss d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dx: outn in divide-by-3, vdd in divide-by-2
xsxn outn div3_q dx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsxv vdd div3_b dx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* With injection off the outputs take the pair's mean current from mirrors
* of the tail instead, half the tail each, so that the LO reaches no tank
* node and hand-over moves no operating point.
xdsp outp en_pb sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp sp v_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 x the line, 30 uA
xdsn outn en_pb snq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsq snq div3_q sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outn's in divide-by-3 only
xdn sn v_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* enable
xienpp en_pb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienpn en_pb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ilfd_inj
