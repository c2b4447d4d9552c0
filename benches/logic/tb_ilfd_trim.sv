// ILFD23 trim search testbench

`timescale 1ns / 1fs

module tb_ilfd_trim;

    localparam real RefNominal = 20.0;

    logic        ref_clk = 1'b0;
    logic        en = 1'b0;
    logic        div3 = 1'b0;
    logic [17:0] target = '0;
    logic [1:0]  win = 2'd0;

    logic        clk_half;
    logic [5:0]  code;
    logic        inj_en;
    logic        osc_en;
    logic        div3_q;
    logic        ready;
    logic        error;

    real ref_period = RefNominal;
    int  failures = 0;
    int  cases = 0;

    ilfd_trim dut (
        .clk_half (clk_half),
        .ref_clk  (ref_clk),
        .en       (en),
        .div3     (div3),
        .target   (target),
        .win      (win),
        .code     (code),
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
        .code     (code),
        .clk_half (clk_half)
    );

    always #(ref_period / 2.0) ref_clk = ~ref_clk;

    // Bound the whole run in simulated time
    initial begin
        #50ms;
        $display("FAIL watchdog: simulation ran past 50 ms");
        $display("summary failures=%0d cases=%0d", failures + 1, cases);
        $finish;
    end

    function automatic int window_cycles(input logic [1:0] setting);
        return 4 << (3 * setting);
    endfunction

    function automatic logic [17:0] target_count(input real f_lo, input logic ratio3,
                                                 input logic [1:0] setting);
        return $rtoi(f_lo / (ratio3 ? 6.0 : 4.0) * window_cycles(setting) * RefNominal * 1.0e-9 + 0.5);
    endfunction

    function automatic real code_distance(input logic [5:0] trim, input real f_lo,
                                          input logic ratio3);
        real distance;
        distance = osc.free_running(trim, ratio3) - f_lo / (ratio3 ? 3.0 : 2.0);
        return (distance < 0.0) ? -distance : distance;
    endfunction

    function automatic logic [5:0] nearest_code(input real f_lo, input logic ratio3);
        logic [5:0] best;
        best = 6'd0;
        for (int c = 1; c < 64; c++)
            if (code_distance(c[5:0], f_lo, ratio3) < code_distance(best, f_lo, ratio3))
                best = c[5:0];
        return best;
    endfunction

    // Accept codes as near the target as 2.5 counts of the window can tell
    function automatic bit code_acceptable(input logic [5:0] trim, input real f_lo,
                                           input logic ratio3, input logic [17:0] counts);
        real slack;
        slack = 2.5 * (f_lo / (ratio3 ? 3.0 : 2.0)) / counts;
        return code_distance(trim, f_lo, ratio3)
               <= code_distance(nearest_code(f_lo, ratio3), f_lo, ratio3) + slack;
    endfunction

    task automatic apply_reset();
        @(negedge ref_clk);
        en = 1'b0;
        repeat (4) @(negedge ref_clk);
    endtask

    task automatic configure(input real f_lo, input logic ratio3, input logic [1:0] setting);
        osc.f_lo = f_lo;
        div3 = ratio3;
        win = setting;
        target = target_count(f_lo, ratio3, setting);
    endtask

    // Wait for ready or error, bounded by reference cycles
    task automatic wait_done(input int limit, output bit finished);
        finished = 1'b0;
        for (int cycle = 0; cycle < limit; cycle++) begin
            @(negedge ref_clk);
            if (ready || error) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    function automatic int search_limit(input logic [1:0] setting);
        return 64 + 12 * (window_cycles(setting) + 16);
    endfunction

    task automatic report(input string name, input bit pass, input string detail);
        cases++;
        if (pass)
            $display("PASS %-22s %s", name, detail);
        else begin
            failures++;
            $display("FAIL %-22s %s", name, detail);
        end
    endtask

    function automatic string outcome();
        return $sformatf("ready=%0b error=%0b code=%0d div3_q=%0b inj_en=%0b target=%0d",
                         ready, error, code, div3_q, inj_en, target);
    endfunction

    // Run one search that must end ready on an acceptable code
    task automatic expect_ready(input string name, input real f_lo, input logic ratio3,
                                input logic [1:0] setting);
        bit finished;
        apply_reset();
        configure(f_lo, ratio3, setting);
        en = 1'b1;
        wait_done(search_limit(setting), finished);
        report(name, finished && ready && !error && div3_q == ratio3 && inj_en
                     && code_acceptable(code, f_lo, ratio3, target),
               $sformatf("%s nearest=%0d", outcome(), nearest_code(f_lo, ratio3)));
    endtask

    // Run one search that must end in error
    task automatic expect_error(input string name, input real f_lo, input logic ratio3,
                                input logic [1:0] setting);
        bit finished;
        apply_reset();
        configure(f_lo, ratio3, setting);
        en = 1'b1;
        wait_done(search_limit(setting), finished);
        report(name, finished && error && !ready, outcome());
    endtask

    task automatic ratio_change_after_ready();
        bit finished;
        bit restarted;
        apply_reset();
        configure(1.80e9, 1'b0, 2'd1);
        en = 1'b1;
        wait_done(search_limit(2'd1), finished);
        if (!(finished && ready)) begin
            report("ratio_change_done", 1'b0, {"first search: ", outcome()});
            return;
        end

        configure(1.80e9, 1'b1, 2'd1);
        restarted = 1'b0;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge ref_clk);
            if (!ready && !inj_en && code == 6'd0)
                restarted = 1'b1;
        end
        wait_done(search_limit(2'd1), finished);
        report("ratio_change_done", restarted && finished && ready && div3_q
                                    && code_acceptable(code, 1.80e9, 1'b1, target), outcome());
    endtask

    task automatic ratio_change_in_search();
        bit finished;
        apply_reset();
        configure(1.80e9, 1'b1, 2'd1);
        en = 1'b1;
        repeat (120) @(negedge ref_clk);
        if (ready || error) begin
            report("ratio_change_search", 1'b0, {"search ended too early: ", outcome()});
            return;
        end

        configure(1.80e9, 1'b0, 2'd1);
        wait_done(search_limit(2'd1), finished);
        report("ratio_change_search", finished && ready && !div3_q
                                      && code_acceptable(code, 1.80e9, 1'b0, target), outcome());
    endtask

    task automatic enable_low_in_search();
        bit finished;
        bit cleared;
        apply_reset();
        configure(1.80e9, 1'b0, 2'd1);
        en = 1'b1;
        repeat (150) @(negedge ref_clk);
        en = 1'b0;

        // The reset is asynchronous, so the outputs clear before the next edge
        #1;
        cleared = (code == 6'd0 && !inj_en && !osc_en && !ready && !error && !div3_q);
        repeat (4) @(negedge ref_clk);
        en = 1'b1;
        wait_done(search_limit(2'd1), finished);
        report("enable_low_in_search", cleared && finished && ready
                                       && code_acceptable(code, 1.80e9, 1'b0, target), outcome());
    endtask

    // The flip-flop misses edges above the limit, so trials above it read slow
    task automatic missed_edges(input string name, input real f_lo, input real limit);
        bit finished;
        bit pass;
        apply_reset();
        osc.flop_limit = limit;
        configure(f_lo, 1'b0, 2'd2);
        en = 1'b1;
        wait_done(search_limit(2'd2), finished);
        pass = finished && code != 6'd63 && osc.free_running(code, 1'b0) <= limit;
        if (ready)
            pass = pass && code_acceptable(code, f_lo, 1'b0, target);
        report(name, pass, outcome());
        osc.flop_limit = 0.0;
    endtask

    task automatic slow_reference();
        bit finished;
        apply_reset();
        configure(1.80e9, 1'b0, 2'd3);
        ref_period = RefNominal * 1.0001;
        en = 1'b1;
        wait_done(search_limit(2'd3), finished);
        report("reference_100ppm_slow", finished && ready
                                        && code_acceptable(code, 1.80e9, 1'b0, target), outcome());
        ref_period = RefNominal;
    endtask

    task automatic stalled_oscillator();
        apply_reset();
        osc.stalled = 1'b1;
        expect_error("stalled_oscillator", 1.80e9, 1'b0, 2'd1);
        osc.stalled = 1'b0;
    endtask

    initial begin
        $display("tb_ilfd_trim: reference %0.1f MHz, SETTLE %0d", 1.0e3 / RefNominal, dut.SETTLE);

        // Normal searches at every window
        expect_ready("divide2_window4", 1.80e9, 1'b0, 2'd0);
        expect_ready("divide2_window32", 1.80e9, 1'b0, 2'd1);
        expect_ready("divide2_window256", 1.80e9, 1'b0, 2'd2);
        expect_ready("divide2_window2048", 1.80e9, 1'b0, 2'd3);
        expect_ready("divide3_window256", 1.80e9, 1'b1, 2'd2);
        expect_ready("divide2_band_low", 1.70e9, 1'b0, 2'd2);
        expect_ready("divide2_band_high", 1.90e9, 1'b0, 2'd2);
        expect_ready("divide3_band_low", 1.70e9, 1'b1, 2'd2);
        expect_ready("divide3_band_high", 1.90e9, 1'b1, 2'd2);

        // Restarts
        ratio_change_after_ready();
        ratio_change_in_search();
        enable_low_in_search();

        // Targets out of range
        expect_error("target_too_high", 2.50e9, 1'b0, 2'd2);
        expect_error("target_too_low", 1.10e9, 1'b0, 2'd2);

        // Missed edges in the toggle flip-flop
        missed_edges("missed_edges_in_range", 1.80e9, 0.91e9);
        missed_edges("missed_edges_above", 2.10e9, 0.95e9);

        slow_reference();
        stalled_oscillator();

        $display("summary failures=%0d cases=%0d", failures, cases);
        $finish;
    end

endmodule
