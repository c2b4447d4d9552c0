* ILFD23 core: injectors, gyrator, negative-gm pair

.subckt ilfd_core inj_p inj_n outp outn div3_q band inj_en v_inj v_tar i_dac i_neg vdd vss

xinj inj_p inj_n outp outn v_inj div3_q div3_b inj_en vdd vss ilfd_inj
xgyr outp outn i_dac div3_q band vdd vss ilfd_gyrator
xnegm outp outn cs div3_q div3_b v_tar i_neg vdd vss ilfd_negm

.ends ilfd_core
