* ILFD23 tail-injection pair

.subckt ilfd_inj inj_p inj_n outp outn cs v_inj div3_q inj_en vdd vss

* Hand-over is made at the sources. The gates of all the injector halves
* are always biased and always see the LO, so no gate is charged at
* hand-over; the switched devices reach cs through their own switches, and
* inj_en swaps them (below). Switching the gates instead
* drained the v_inj reservoir and left a 20 ns transient that slowed lock.

* gate bias replica, one V_GS above cs
xrep v_inj v_inj cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four injectors wide at 20 uA, 5 uA an injector
xcres1 v_inj cs sky130_fd_pr__cap_mim_m3_1 w=14 l=17.2 $ with xcres2 1 pF, holds v_inj to cs against the LO that the gate resistors pass
xcres2 v_inj cs sky130_fd_pr__cap_mim_m3_1 w=14 l=17.2 $ the other half, mirrored

* enables: injector p in both ratios, injector n in divide-by-3 only, each
* dummy while its injector is off
xienpp en_pb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienpn en_pb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnennpa en_nb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnennpb en_nb div3_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnennna en_nb inj_en nenn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnennnb nenn_s div3_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinonp in_on en_nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinonn in_on en_nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndmnpa dm_nb en_pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndmnpb dm_nb div3_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndmnna dm_nb en_pb ndmn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndmnnb ndmn_s div3_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnonp dn_on dm_nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnonn dn_on dm_nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Each side is three half-width devices with their drains on that side's
* output: A, gated by the side's own LO phase and always on in its ratio; B,
* gated by the other phase, on while injection is off; C, gated by the
* side's own phase, on while injection is on. Off, A and B cancel the LO's
* fundamental and carry the injector's mean current (K A^2, which follows
* mobility over temperature); on, A and C inject as one device of twice
* their width. Hand-over swaps B for C only, so only those two halves'
* mismatch moves the mean current at hand-over: 1/sqrt(2) of the spread of a
* full injector against two half dummies, with the same devices. Side p
* injects in both ratios, side n in divide-by-3 only.

* LO coupling and gate bias, the same for every half, so that B and C match
xccp gp inj_p sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8 $ 128 fF, several times the gate node, so the gate keeps most of the LO; the top plate on the gate, the bottom plate's parasitic on the LO
xccn gn inj_n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8
xrbp v_inj gp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, far above the coupling's 0.7 kohm at 1.8 GHz
xrbn v_inj gn vss sky130_fd_pr__res_high_po w=0.35 l=10
xcdpa dpa inj_p sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8
xcdpb dpb inj_n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8
xcdna dna inj_p sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8
xcdnb dnb inj_n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=17.8
xrdpa v_inj dpa vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdpb v_inj dpb vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdna v_inj dna vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdnb v_inj dnb vss sky130_fd_pr__res_high_po w=0.35 l=10

* side p: A (LO+), B (LO-), C (LO+)
xdp0 outp dpa cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ A; with C, sets the lock range with a 300 mV LO
xdp1 outp dpb sdp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ B
xinp outp gp sip vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ C
xssdp sdp en_pb cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 400 ohm, well under a half's 1/gm; as wide as a half, to share its diffusion
xsip sip inj_en cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as B's

* side n, divide-by-3 only: A (LO-), B (LO+), C (LO-)
xdn1 outn dnb san vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ A
xdn0 outn dna sdn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ B
xinn outn gn sin vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ C
xssan san div3_q cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as B's
xssdn sdn dn_on cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsin sin in_on cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ilfd_inj
