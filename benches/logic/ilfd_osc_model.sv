// ILFD23 oscillator and toggle flip-flop model

`timescale 1ns / 1fs

module ilfd_osc_model #(
    parameter bit DEAD_INJECTION = 1'b0
) (
    input  logic       osc_en,
    input  logic       inj_en,
    input  logic       div3_q,
    input  logic       band,
    input  logic [5:0] code,
    output logic       clk_half
);

    // Free-running frequency at code 0 of band 0 in divide-by-2, in Hz
    real f_base = 640.0e6;
    real band_ratio = 1.37;
    real f_lo = 1.80e9;
    real lock_half_width = 0.045;

    // The toggle flip-flop divides by 4 above this output frequency (0 for never)
    real flop_limit = 0.0;
    bit  stalled = 1'b0;

    real f_out;
    real f_half;

    function automatic real free_running(input logic [5:0] trim, input logic ratio3,
                                         input logic lower_band);
        real f;
        f = f_base * $sqrt((30.0 + trim) / 30.0);
        if (lower_band)
            f = f / band_ratio;
        return ratio3 ? f / 1.5 : f;
    endfunction

    // Pull to the injected frequency within the lock range
    function automatic real output_frequency();
        real f_free;
        real f_locked;
        real offset;
        f_free = free_running(code, div3_q, band);
        f_locked = f_lo / (div3_q ? 3.0 : 2.0);
        offset = (f_free - f_locked) / f_locked;
        if (!DEAD_INJECTION && inj_en && offset <= lock_half_width && offset >= -lock_half_width)
            return f_locked;
        return f_free;
    endfunction

    initial begin
        clk_half = 1'b0;
        forever begin
            // Hold the clock while the bias is off or any control is unknown
            if (osc_en !== 1'b1 || stalled || (^{inj_en, div3_q, band, code}) === 1'bx) begin
                clk_half = 1'b0;
                @(osc_en or inj_en or div3_q or band or code or stalled);
            end else begin
                f_out = output_frequency();
                f_half = (flop_limit > 0.0 && f_out > flop_limit) ? f_out / 4.0 : f_out / 2.0;
                #(0.5e9 / f_half) clk_half = ~clk_half;
            end
        end
    end

endmodule
