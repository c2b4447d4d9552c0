// ILFD23 trim search testbench

`timescale 1ns / 1fs

module tb_ilfd_trim;

    localparam real RefNominal = 20.0;
    localparam real BaseNominal = 640.0e6;

    logic        ref_clk = 1'b0;
    logic        en = 1'b0;
    logic        div3 = 1'b0;
    logic [17:0] target = '0;
    logic [1:0]  win = 2'd0;

    logic        clk_half;
    logic        live_clk_half;
    logic        dead_clk_half;
    logic [5:0]  code;
    logic        band;
    logic        inj_en;
    logic        osc_en;
    logic        div3_q;
    logic        ready;
    logic        error;

    bit          use_dead = 1'b0;
    real         ref_period = RefNominal;
    int          failures = 0;
    int          cases = 0;

    int          verify_windows = 0;
    logic [5:0]  verify_codes[2];
    int          ready_rises = 0;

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
        .osc_en   (osc_en & ~use_dead),
        .inj_en   (inj_en),
        .div3_q   (div3_q),
        .band     (band),
        .code     (code),
        .clk_half (live_clk_half)
    );

    ilfd_osc_model #(.DEAD_INJECTION(1'b1)) dead_osc (
        .osc_en   (osc_en & use_dead),
        .inj_en   (inj_en),
        .div3_q   (div3_q),
        .band     (band),
        .code     (code),
        .clk_half (dead_clk_half)
    );

    assign clk_half = use_dead ? dead_clk_half : live_clk_half;

    always #(ref_period / 2.0) ref_clk = ~ref_clk;

    // Record the code of every window counted with injection on
    always @(posedge dut.gate)
        if (inj_en === 1'b1) begin
            if (verify_windows < 2)
                verify_codes[verify_windows] = code;
            verify_windows++;
        end

    always @(posedge ready)
        ready_rises++;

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

    function automatic real output_target(input real f_lo, input logic ratio3);
        return f_lo / (ratio3 ? 3.0 : 2.0);
    endfunction

    function automatic logic [17:0] target_count(input real f_lo, input logic ratio3,
                                                 input logic [1:0] setting);
        return $rtoi(output_target(f_lo, ratio3) / 2.0 * window_cycles(setting) * RefNominal * 1.0e-9
                     + 0.5);
    endfunction

    // Band 1 is needed when code 0 of band 0 already runs above the target
    function automatic logic expected_band(input real f_lo, input logic ratio3);
        return osc.free_running(6'd0, ratio3, 1'b0) > output_target(f_lo, ratio3);
    endfunction

    function automatic real code_distance(input logic [5:0] trim, input real f_lo,
                                          input logic ratio3, input logic lower_band);
        real distance;
        distance = osc.free_running(trim, ratio3, lower_band) - output_target(f_lo, ratio3);
        return (distance < 0.0) ? -distance : distance;
    endfunction

    function automatic logic [5:0] nearest_code(input real f_lo, input logic ratio3,
                                                input logic lower_band);
        logic [5:0] best;
        best = 6'd0;
        for (int c = 1; c < 64; c++)
            if (code_distance(c[5:0], f_lo, ratio3, lower_band)
                < code_distance(best, f_lo, ratio3, lower_band))
                best = c[5:0];
        return best;
    endfunction

    // Accept codes as near the target as 2.5 counts of the window can tell
    function automatic bit code_acceptable(input logic [5:0] trim, input real f_lo,
                                           input logic ratio3, input logic lower_band,
                                           input logic [17:0] counts);
        real slack;
        slack = 2.5 * output_target(f_lo, ratio3) / counts;
        return code_distance(trim, f_lo, ratio3, lower_band)
               <= code_distance(nearest_code(f_lo, ratio3, lower_band), f_lo, ratio3, lower_band)
                  + slack;
    endfunction

    // Two verify windows, the second at the neighbour, then the chosen code again
    function automatic bit verify_sequence_ok();
        logic [5:0] neighbour;
        neighbour = (verify_codes[0] == 6'd63) ? 6'd62 : verify_codes[0] + 6'd1;
        return verify_windows == 2 && verify_codes[1] == neighbour && code == verify_codes[0];
    endfunction

    function automatic string verify_summary();
        if (verify_windows == 0)
            return "verify=none";
        if (verify_windows == 1)
            return $sformatf("verify=%0d", verify_codes[0]);
        return $sformatf("verify=%0d,%0d windows=%0d", verify_codes[0], verify_codes[1],
                         verify_windows);
    endfunction

    task automatic set_base(input real f_base);
        osc.f_base = f_base;
        dead_osc.f_base = f_base;
    endtask

    task automatic clear_record();
        verify_windows = 0;
        verify_codes[0] = 'x;
        verify_codes[1] = 'x;
        ready_rises = 0;
    endtask

    task automatic apply_reset();
        @(negedge ref_clk);
        en = 1'b0;
        repeat (4) @(negedge ref_clk);
        clear_record();
    endtask

    task automatic configure(input real f_lo, input logic ratio3, input logic [1:0] setting);
        osc.f_lo = f_lo;
        dead_osc.f_lo = f_lo;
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
            $display("PASS %-26s %s", name, detail);
        else begin
            failures++;
            $display("FAIL %-26s %s", name, detail);
        end
    endtask

    function automatic string outcome();
        return $sformatf("ready=%0b error=%0b band=%0b code=%0d div3_q=%0b inj_en=%0b target=%0d %s",
                         ready, error, band, code, div3_q, inj_en, target, verify_summary());
    endfunction

    function automatic bit ended_ready(input real f_lo, input logic ratio3);
        logic lower_band;
        lower_band = expected_band(f_lo, ratio3);
        return ready && !error && ready_rises == 1 && div3_q == ratio3 && inj_en
               && band == lower_band && code_acceptable(code, f_lo, ratio3, lower_band, target)
               && verify_sequence_ok();
    endfunction

    // Run one search that must end ready on an acceptable band and code
    task automatic expect_ready(input string name, input real f_lo, input logic ratio3,
                                input logic [1:0] setting);
        bit finished;
        logic lower_band;
        apply_reset();
        configure(f_lo, ratio3, setting);
        en = 1'b1;
        wait_done(search_limit(setting), finished);
        lower_band = expected_band(f_lo, ratio3);
        report(name, finished && ended_ready(f_lo, ratio3),
               $sformatf("%s nearest=%0d/%0d", outcome(), lower_band,
                         nearest_code(f_lo, ratio3, lower_band)));
    endtask

    // Run one search that must end in error, with ready never asserted
    task automatic expect_error(input string name, input real f_lo, input logic ratio3,
                                input logic [1:0] setting);
        bit finished;
        apply_reset();
        configure(f_lo, ratio3, setting);
        en = 1'b1;
        wait_done(search_limit(setting), finished);
        repeat (4) @(negedge ref_clk);
        report(name, finished && error && !ready && ready_rises == 0 && verify_sequence_ok(),
               outcome());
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

        clear_record();
        configure(1.80e9, 1'b1, 2'd1);
        restarted = 1'b0;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge ref_clk);
            if (!ready && !inj_en && code == 6'd0 && !band)
                restarted = 1'b1;
        end
        wait_done(search_limit(2'd1), finished);
        report("ratio_change_done", restarted && finished && ended_ready(1.80e9, 1'b1), outcome());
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
        report("ratio_change_search", finished && ended_ready(1.80e9, 1'b0), outcome());
    endtask

    // Change the ratio while band 1's floor window counts
    task automatic ratio_change_in_band_decision();
        bit finished;
        bit dropped;
        bit restarted;
        apply_reset();
        configure(1.10e9, 1'b0, 2'd1);
        en = 1'b1;
        dropped = 1'b0;
        for (int cycle = 0; cycle < 200 && !dropped; cycle++) begin
            @(negedge ref_clk);
            dropped = (band === 1'b1);
        end
        repeat (12) @(negedge ref_clk);
        if (!dropped || code != 6'd0 || !dut.gate || ready || error) begin
            report("ratio_change_band", 1'b0, {"band 1 floor window not reached: ", outcome()});
            return;
        end

        configure(1.80e9, 1'b1, 2'd1);
        restarted = 1'b0;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge ref_clk);
            if (!band && code == 6'd0 && !inj_en && div3_q)
                restarted = 1'b1;
        end
        wait_done(search_limit(2'd1), finished);
        report("ratio_change_band", restarted && finished && ended_ready(1.80e9, 1'b1),
               outcome());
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
        cleared = (code == 6'd0 && !band && !inj_en && !osc_en && !ready && !error && !div3_q);
        repeat (4) @(negedge ref_clk);
        clear_record();
        en = 1'b1;
        wait_done(search_limit(2'd1), finished);
        report("enable_low_in_search", cleared && finished && ended_ready(1.80e9, 1'b0),
               outcome());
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
        pass = finished && code != 6'd63 && osc.free_running(code, 1'b0, band) <= limit;
        if (ready)
            pass = pass && ended_ready(f_lo, 1'b0);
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
        report("reference_100ppm_slow", finished && ended_ready(1.80e9, 1'b0), outcome());
        ref_period = RefNominal;
    endtask

    task automatic stalled_oscillator();
        osc.stalled = 1'b1;
        expect_error("stalled_oscillator", 1.80e9, 1'b0, 2'd1);
        osc.stalled = 1'b0;
    endtask

    // A fast corner puts the whole output band below band 0
    task automatic fast_corner(input string name, input logic ratio3);
        set_base(1.5 * BaseNominal);
        expect_ready(name, 1.80e9, ratio3, 2'd2);
        set_base(BaseNominal);
    endtask

    // Sweep the LO with dead injection. The first verify window alone would
    // pass where the trimmed residual happens to fall within the tolerance.
    task automatic dead_injection_sweep(input string name, input logic ratio3);
        bit finished;
        int searches;
        int wrong;
        int first_alone;
        real f_lo;
        searches = 0;
        wrong = 0;
        first_alone = 0;
        use_dead = 1'b1;
        for (int point = 0; point <= 20; point++) begin
            f_lo = 1.70e9 + point * 0.01e9;
            apply_reset();
            configure(f_lo, ratio3, 2'd2);
            en = 1'b1;
            wait_done(search_limit(2'd2), finished);
            repeat (4) @(negedge ref_clk);
            searches++;
            if (dut.verify_passed)
                first_alone++;
            if (!(finished && error && !ready && ready_rises == 0 && verify_sequence_ok())) begin
                wrong++;
                $display("  %s at %0.3f GHz: %s", name, f_lo * 1.0e-9, outcome());
            end
        end
        use_dead = 1'b0;
        report(name, wrong == 0,
               $sformatf("searches=%0d wrong=%0d first_window_alone_passed=%0d",
                         searches, wrong, first_alone));
    endtask

    task automatic dead_injection(input string name, input real f_lo, input logic ratio3,
                                  input logic [1:0] setting);
        use_dead = 1'b1;
        expect_error(name, f_lo, ratio3, setting);
        use_dead = 1'b0;
    endtask

    initial begin
        $display("tb_ilfd_trim: reference %0.1f MHz, SETTLE %0d, TRIAL_WAIT %0d",
                 1.0e3 / RefNominal, dut.SETTLE, dut.TRIAL_WAIT);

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

        // Targets below band 0
        expect_ready("divide2_below_band0", 1.10e9, 1'b0, 2'd2);
        expect_ready("divide3_below_band0", 1.10e9, 1'b1, 2'd2);
        expect_ready("divide2_below_band0_w4", 1.10e9, 1'b0, 2'd0);
        fast_corner("divide2_fast_corner", 1'b0);
        fast_corner("divide3_fast_corner", 1'b1);

        // Targets where the two bands overlap
        expect_ready("overlap_above_floor", 1.46e9, 1'b0, 2'd2);
        expect_ready("overlap_below_floor", 1.26e9, 1'b0, 2'd2);

        // Restarts
        ratio_change_after_ready();
        ratio_change_in_search();
        ratio_change_in_band_decision();
        enable_low_in_search();

        // Targets out of range
        expect_error("target_too_high", 2.50e9, 1'b0, 2'd2);
        expect_error("target_too_low", 0.80e9, 1'b0, 2'd2);

        // Missed edges in the toggle flip-flop
        missed_edges("missed_edges_in_range", 1.80e9, 0.91e9);
        missed_edges("missed_edges_above", 2.10e9, 0.95e9);

        slow_reference();
        stalled_oscillator();

        // Injection that never locks
        dead_injection("dead_injection_w256", 1.80e9, 1'b0, 2'd2);
        dead_injection("dead_injection_w2048", 1.80e9, 1'b0, 2'd3);
        dead_injection("dead_injection_band1", 1.10e9, 1'b0, 2'd2);
        dead_injection_sweep("dead_injection_divide2", 1'b0);
        dead_injection_sweep("dead_injection_divide3", 1'b1);

        $display("summary failures=%0d cases=%0d", failures, cases);
        $finish;
    end

endmodule
