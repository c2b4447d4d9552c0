* ILFD23 tail-injection pair

.subckt ilfd_inj inj_p inj_n outp outn cs v_inj div3_q inj_en vdd vss

* Hand-over is made at the sources. The gates of the injectors and of their
* dummies are always biased and always see the LO, so no gate is charged at
* hand-over; each device reaches cs through its own switch, and inj_en swaps
* the injectors' switches for the dummies'. Switching the gates instead
* drained the v_inj reservoir and left a 20 ns transient that slowed lock.

* gate bias replica, one V_GS above cs
xrep v_inj v_inj cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four injectors wide at 20 uA, 5 uA an injector
xcres v_inj cs sky130_fd_pr__cap_mim_m3_1 w=32 l=15 $ 1 pF, holds v_inj to cs against the LO that the gate resistors pass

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

* LO coupling and gate bias of the injectors
xccp inj_p gp sky130_fd_pr__cap_mim_m3_1 w=16 l=4 $ 128 fF, four times the drawn gate node, so the gate keeps 3/4 of the LO; low, to stack
xccn inj_n gn sky130_fd_pr__cap_mim_m3_1 w=16 l=4
xrbp v_inj gp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 22 kohm, far above the 0.7 kohm of the coupling at 1.8 GHz
xrbn v_inj gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* injectors and their source switches
xinp outp gp sip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the lock range with a 300 mV LO
xinn outn gn sin vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsip sip inj_en cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm, well under the injector's 1/gm
xsin sin in_on cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummies. An injector's mean current under the LO goes as K A^2 and moves
* with mobility over temperature, which a DC-biased dummy does not follow:
* that left a hand-over shift of +3% at -40 C and -3% at 105 C. Each
* injector's dummy is two devices of half its width, one gated by LO+ and
* one by LO-, coupled and biased as the injector, with both drains on the
* injector's own side. Their mean current is the injector's at every corner,
* and the LO's fundamental cancels between them, so they do not inject.
xcdpa inj_p dpa sky130_fd_pr__cap_mim_m3_1 w=16 l=4 $ as the injector's coupling, so the gates see the same LO
xcdpb inj_n dpb sky130_fd_pr__cap_mim_m3_1 w=16 l=4
xcdna inj_p dna sky130_fd_pr__cap_mim_m3_1 w=16 l=4
xcdnb inj_n dnb sky130_fd_pr__cap_mim_m3_1 w=16 l=4
xrdpa v_inj dpa vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, still far above the coupling's 0.7 kohm
xrdpb v_inj dpb vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdna v_inj dna vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdnb v_inj dnb vss sky130_fd_pr__res_high_po w=0.35 l=10
xdp0 outp dpa sdp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xinp, LO+
xdp1 outp dpb sdp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xinp, LO-
xdn0 outn dna sdn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xinn, LO+, divide-by-3 only
xdn1 outn dnb sdn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xinn, LO-
xssdp sdp en_pb cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the injectors' switches
xssdn sdn dn_on cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ilfd_inj
