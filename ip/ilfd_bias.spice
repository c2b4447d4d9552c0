* ILFD23 bias, start-up and trim DAC

.subckt ilfd_bias osc_en code0 code1 code2 code3 code4 code5 i_dac i_neg v_tar v_inj i_buf vdd vss

* enable and code inverters
xinv_en_p en_b osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
xinv_en_n en_b osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_code0_p code_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_code0_n code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_code1_p code_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_code1_n code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_code2_p code_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_code2_n code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_code3_p code_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_code3_n code_b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_code4_p code_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_code4_n code_b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_code5_p code_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_code5_n code_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm cell, 15 uA a branch
xmp_core_n ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide, so the 15 uA slews the pgate line
xmp_core_p pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ diode of the PMOS line
xmn_ref ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low offset
xmn_deg_0 pgate ngate deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 copies of mn_ref
xmn_deg_1 pgate ngate deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_deg_2 pgate ngate deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_deg_3 pgate ngate deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_gm deg vss vss sky130_fd_pr__res_high_po w=1 l=29.75 $ 10 kohm sets 15 uA at tt

* start-up
* The kick device pulls pgate down and lets go once ngate rises. Feeding the
* ngate diode instead left the 4 pF pgate line to slew at 15 uA (869 ns).
xsu_load kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xsu_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten times the pull-up once ngate is biased
xsu_kick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_clear kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xpd_pgate pgate osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ngate ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_idac i_dac en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ibuf i_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ineg i_neg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vinj v_inj en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC base current I0, 64 units
* I0 is built of the bits' own unit, so that the 1.98:1 range holds at
* every corner. A wide device of the same L carried a third less per um.
* I0 is 64 units rather than 84 so that each band end clears its target by
* 3 sigma of mismatch. On the drawn core, whose wiring adds less to the tank
* than the old one's, the unit is 0.9 um wide, so the same 64 + code units
* give about 0.62 of the old currents, and the band capacitors bring the
* frequencies back to the old plan.
xmp_i0_0 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ unit: about 0.35 uA, 3.6 um2 for matching
xmp_i0_1 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_2 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_3 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_4 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_5 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_6 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_7 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_8 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_9 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_10 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_11 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_12 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_13 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_14 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_15 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_16 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_17 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_18 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_19 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_20 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_21 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_22 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_23 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_24 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_25 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_26 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_27 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_28 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_29 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_30 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_31 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_32 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_33 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_34 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_35 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_36 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_37 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_38 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_39 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_40 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_41 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_42 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_43 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_44 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_45 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_46 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_47 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_48 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_49 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_50 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_51 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_52 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_53 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_54 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_55 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_56 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_57 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_58 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_59 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_60 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_61 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_62 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_i0_63 i_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38

* DAC bit 0, 1 unit
* The units always conduct and are steered between i_dac and the dump, so
* no channel forms or collapses under pgate at a code change.
xmp_bit0_0 d_bit0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsw_on0 i_dac code_b0 d_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to i_dac
xsw_off0 dump code0 d_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers to the dump

* DAC bit 1, 2 units
xmp_bit1_0 d_bit1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit1_1 d_bit1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsw_on1 i_dac code_b1 d_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_off1 dump code1 d_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC bit 2, 4 units
xmp_bit2_0 d_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit2_1 d_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit2_2 d_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit2_3 d_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsw_on2 i_dac code_b2 d_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_off2 dump code2 d_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC bit 3, 8 units
xmp_bit3_0 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_1 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_2 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_3 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_4 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_5 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_6 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit3_7 d_bit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsw_on3 i_dac code_b3 d_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_off3 dump code3 d_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC bit 4, 16 units
xmp_bit4_0 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_1 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_2 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_3 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_4 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_5 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_6 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_7 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_8 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_9 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_10 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_11 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_12 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_13 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_14 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit4_15 d_bit4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsw_on4 i_dac code_b4 d_bit4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_off4 dump code4 d_bit4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC bit 5, 32 units
xmp_bit5_0 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_1 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_2 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_3 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_4 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_5 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_6 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_7 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_8 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_9 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_10 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_11 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_12 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_13 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_14 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_15 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_16 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_17 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_18 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_19 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_20 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_21 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_22 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_23 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_24 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_25 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_26 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_27 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_28 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_29 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_30 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmp_bit5_31 d_bit5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xsw_on5 i_dac code_b5 d_bit5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_off5 dump code5 d_bit5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC diode, four of the core's mirror unit
xmn_dac_0 i_dac i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dac_1 i_dac i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dac_2 i_dac i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dac_3 i_dac i_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump, near the i_dac level so the units see the same drain voltage
xmn_dump_0 dump dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dump_1 dump dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer tail line, 20 uA
xmp_buf i_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_buf_0 i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the buffer's mirror unit
xmn_buf_1 i_buf i_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negm tail line, about 8.8 uA, independent of the code
xmp_neg i_neg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xmn_neg_0 i_neg i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the negm tail's mirror unit
xmn_neg_1 i_neg i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector bias, about 15 uA
xmp_inj v_inj pgate vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ the injector's 20 uA line, mirrored 2.5 times into its tail

* TAR replica current, 5 uA into the replica diode in ilfd_negm
xmp_tar v_tar pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
cw_pgate pgate vss 2f
cw_ngate ngate vss 2f
cw_deg deg vss 2f
cw_kick kick vss 2f
cw_en_b en_b vss 2f
cw_dump dump vss 2f
cw_code_b0 code_b0 vss 2f
cw_code_b1 code_b1 vss 2f
cw_code_b2 code_b2 vss 2f
cw_code_b3 code_b3 vss 2f
cw_code_b4 code_b4 vss 2f
cw_code_b5 code_b5 vss 2f
.ends ilfd_bias
