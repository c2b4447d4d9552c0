// ILFD23 trim search reset test

`timescale 1ns / 1fs

module tb_reset;

    logic        ref_clk = 1'b0;
    logic        en;
    logic        div3 = 1'b0;
    logic [17:0] target = 18'd36;
    logic [1:0]  win = 2'd0;

    logic        clk_half;
    logic [5:0]  code;
    logic        band;
    logic        inj_en;
    logic        osc_en;
    logic        div3_q;
    logic        ready;
    logic        error;

    logic [11:0] outputs;
    logic [11:0] seen_unknown = '0;
    bit          reset_applied = 1'b0;
    int          samples = 0;

    string names[12] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]",
                         "inj_en", "osc_en", "div3_q", "ready", "error", "band"};

    ilfd_trim dut (
        .clk_half (clk_half),
        .ref_clk  (ref_clk),
        .en       (en),
        .div3     (div3),
        .target   (target),
        .win      (win),
        .code     (code),
        .band     (band),
        .inj_en   (inj_en),
        .osc_en   (osc_en),
        .div3_q   (div3_q),
        .ready    (ready),
        .error    (error)
    );

    ilfd_osc_model osc (
        .osc_en   (osc_en),
        .inj_en   (inj_en),
        .div3_q   (div3_q),
        .band     (band),
        .code     (code),
        .clk_half (clk_half)
    );

    assign outputs = {band, error, ready, div3_q, osc_en, inj_en, code};

    always #10 ref_clk = ~ref_clk;

    task automatic check(input string where);
        samples++;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("UNKNOWN %s = %b at %0t ns (%s)", names[i], outputs[i], $realtime, where);
            end
    endtask

    // Check every output change after reset
    always @(outputs)
        if (reset_applied)
            check("change");

    // Check every reference cycle too, for outputs that never change
    always @(negedge ref_clk)
        if (reset_applied)
            check("cycle");

    task automatic run_cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    initial begin
        $display("tb_reset: en falls at 2 ns, outputs checked from then on");
        #2;
        en = 1'b0;
        #0.001;
        reset_applied = 1'b1;
        check("reset");

        // Hold reset with the oscillator off
        run_cycles(8);

        // Search with the reset released
        $display("tb_reset: divide-by-2 search");
        en = 1'b1;
        run_cycles(200);

        // Reset in the middle of a search
        $display("tb_reset: reset during a search");
        en = 1'b0;
        run_cycles(1);
        div3 = 1'b1;
        target = 18'd24;
        en = 1'b1;
        run_cycles(60);
        en = 1'b0;
        #0.001 check("reset");
        run_cycles(4);

        // Restart with a stalled oscillator
        $display("tb_reset: stalled oscillator");
        osc.stalled = 1'b1;
        en = 1'b1;
        run_cycles(200);

        $display("tb_reset: %0d samples", samples);
        $display("summary reset_unknowns=%0d samples=%0d", $countones(seen_unknown), samples);
        $finish;
    end

endmodule
