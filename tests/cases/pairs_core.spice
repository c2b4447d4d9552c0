* Extracted core stand-in for the pair wiring test
.subckt ilfd_core outp outn vss
X0 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 outp vss 10e-15
Cw1 outn vss 10.05e-15
Cw2 xgyr_xp vss 12e-15
Cw3 xgyr_xn vss 12.6e-15
Cw4 xinj_gp xinj_gn 1e-15
Cw5 xinj_gp vss 8e-15
Cw6 xinj_gn vss 8e-15
.ends ilfd_core
.subckt other a b
C0 outp b 1e-12
.ends other
