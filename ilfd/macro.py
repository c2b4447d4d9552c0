"""Bench fragments of the analog top"""

# Bits of the code parameter as parameters b0 to b5
CODE_BITS = """.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}"""

# LO from the parameters alo, fin and lophase
LO = """* LO, 300 mV peak per side behind 50 ohm
vlop lo_p 0 sin(0 {alo} {fin} 0 0 {lophase})
vlon lo_n 0 sin(0 {-alo} {fin} 0 0 {lophase})
rlop lo_p inj_p 50
rlon lo_n inj_n 50"""

# Kit buffers from the control nodes NAME_a to the macro's pins
KIT_BUFFERS = """xbo osc_a 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1
xbi inj_a 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_1
xbd div_a 0 0 vdd vdd div3_q sky130_fd_sc_hd__buf_1
xbb band_a 0 0 vdd vdd band sky130_fd_sc_hd__buf_1
xb0 c0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1 c1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2 c2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3 c3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb4 c4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xb5 c5_a 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1"""

# The blocks of ilfd_analog, with their nodes at the top
BLOCKS = """xbias osc_en code0 code1 code2 code3 code4 code5 i_dac i_neg v_tar v_inj i_buf vdd 0 ilfd_bias
xcore inj_p inj_n outp outn div3_q band inj_en v_inj v_tar i_dac i_neg vdd 0 ilfd_core
xbuf outp outn i_buf osc_en out_p out_n clk_out clk_half vdd 0 ilfd_buf
cwdac i_dac 0 10f
cwneg i_neg 0 10f
cwtar v_tar 0 10f
cwinj v_inj 0 10f
cwbuf i_buf 0 10f"""

LOADS = """* LO loads and the counter clock
xlp out_p 0 0 vdd vdd lo_load_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd vdd lo_load_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
xcnt clk_half 0 0 vdd vdd cnt_y sky130_fd_sc_hd__inv_1
cwh clk_half 0 10f"""


def edges(names, to="_a"):
    """Each control source NAME_s reaches NAME + to through 10 kohm and 10 fF."""
    return "\n".join(f"r{name} {name}_s {name}{to} 10k\nc{name} {name}{to} 0 10f" for name in names)
