* Layout primitives test cell

.subckt layout_primitives a b c g1 g2 g3 vdd vss
xn1 a g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xn2 b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xl1 c a b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xp1 a g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr1 vdd a vss sky130_fd_pr__res_high_po w=0.35 l=5
xr2 vdd b vss sky130_fd_pr__res_high_po w=0.69 l=3
xc1 c vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends layout_primitives
