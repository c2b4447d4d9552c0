// ILFD23 trim search for d_cosim

// din = {win[1:0], target[17:0], div3, en, ref_clk, clk_half}, dout = {band, error, ready, div3_q, osc_en, inj_en, code[5:0]}, first d_cosim node = MSB
module ilfd_trim_cosim (
    input  logic [23:0] din,
    output logic [11:0] dout
);

    ilfd_trim trim (
        .clk_half (din[0]),
        .ref_clk  (din[1]),
        .en       (din[2]),
        .div3     (din[3]),
        .target   (din[21:4]),
        .win      (din[23:22]),
        .code     (dout[5:0]),
        .inj_en   (dout[6]),
        .osc_en   (dout[7]),
        .div3_q   (dout[8]),
        .ready    (dout[9]),
        .error    (dout[10]),
        .band     (dout[11])
    );

endmodule
