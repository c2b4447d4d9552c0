* ILFD23 analog top

.subckt ilfd_analog inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd vss

xbias osc_en code0 code1 code2 code3 code4 code5 i_dac i_neg v_tar v_inj i_buf vdd vss ilfd_bias
xcore inj_p inj_n outp outn div3_q band inj_en v_inj v_tar i_dac i_neg vdd vss ilfd_core
xbuf outp outn i_buf osc_en out_p out_n clk_out clk_half vdd vss ilfd_buf

* wire loads between blocks
cwdac i_dac vss 10f
cwneg i_neg vss 10f
cwtar v_tar vss 10f
cwinj v_inj vss 10f
cwbuf i_buf vss 10f

.ends ilfd_analog
