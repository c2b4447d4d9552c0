// ILFD23 trim search testbench

`timescale 1ns / 1fs

module tb_ilfd_trim;

    localparam real RefNominal = 20.0;
    localparam real BaseNominal = 640.0e6;
    localparam real ExponentNominal = 0.83;
    localparam int  MostSearchWindows = 20;

    logic        ref_clk = 1'b0;
    logic        en = 1'b0;
    logic        div3 = 1'b0;
    logic [17:0] target = '0;
    logic [1:0]  win = 2'd0;

    logic        clk_half;
    logic        live_clk_half;
    logic        dead_clk_half;
    logic        table_clk_half;
    logic [5:0]  code;
    logic        band;
    logic        inj_en;
    logic        osc_en;
    logic        div3_q;
    logic        ready;
    logic        error;

    bit          use_dead = 1'b0;
    bit          use_table = 1'b0;
    real         ref_period = RefNominal;
    int          failures = 0;
    int          cases = 0;

    int          verify_windows = 0;
    logic [5:0]  verify_codes[2];
    int          ready_rises = 0;
    int          search_windows = 0;
    real         highest_trial = 0.0;
    string       window_log = "";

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
        .osc_en   (osc_en & ~use_dead & ~use_table),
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

    ilfd_table_osc table_osc (
        .ref_clk  (ref_clk),
        .osc_en   (osc_en & use_table),
        .inj_en   (inj_en),
        .band     (band),
        .code     (code),
        .target   (target),
        .clk_half (table_clk_half)
    );

    assign clk_half = use_table ? table_clk_half : use_dead ? dead_clk_half : live_clk_half;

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

    // Record every search window: its band, code and count, and the highest
    // free-running frequency that a trial visits
    always @(posedge dut.gate)
        if (inj_en === 1'b0) begin
            logic       window_band;
            logic [5:0] window_code;
            bit         trial;
            real        visited;
            window_band = band;
            window_code = code;
            trial = (dut.step == dut.TRIAL);
            search_windows++;
            if (trial) begin
                visited = osc.free_running(window_code, div3_q, window_band);
                if (visited > highest_trial)
                    highest_trial = visited;
            end
            @(negedge dut.gate);
            repeat (2) @(posedge ref_clk);
            @(negedge ref_clk);
            window_log = {window_log, $sformatf(" %0d:%0d:%0d", window_band, window_code,
                                                dut.measured)};
        end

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

    task automatic set_exponent(input real exponent);
        osc.exponent = exponent;
        dead_osc.exponent = exponent;
    endtask

    task automatic clear_record();
        verify_windows = 0;
        verify_codes[0] = 'x;
        verify_codes[1] = 'x;
        ready_rises = 0;
        search_windows = 0;
        highest_trial = 0.0;
        window_log = "";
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

    // Two floors, 18 trials, the prediction and two verify windows
    function automatic int search_limit(input logic [1:0] setting);
        return 128 + 22 * (window_cycles(setting) + 16);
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
        return $sformatf("ready=%0b error=%0b band=%0b code=%0d div3_q=%0b inj_en=%0b target=%0d %s searched=%0d",
                         ready, error, band, code, div3_q, inj_en, target, verify_summary(),
                         search_windows);
    endfunction

    function automatic bit ended_ready(input real f_lo, input logic ratio3);
        logic lower_band;
        lower_band = expected_band(f_lo, ratio3);
        return ready && !error && ready_rises == 1 && div3_q == ratio3 && inj_en
               && band == lower_band && code_acceptable(code, f_lo, ratio3, lower_band, target)
               && verify_sequence_ok() && search_windows <= MostSearchWindows;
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
        // Judge the code against the frequency that the target count stands for
        // with this reference, 100 ppm under the nominal one
        report("reference_100ppm_slow", finished && ended_ready(1.80e9 / 1.0001, 1'b0), outcome());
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

    // Tuning laws from the slowest to the fastest growth
    task automatic exponent_case(input string name, input real exponent, input real f_lo,
                                 input logic ratio3);
        set_exponent(exponent);
        expect_ready(name, f_lo, ratio3, 2'd2);
        set_exponent(ExponentNominal);
    endtask

    // The chain reads low above 1.05 times the target while staying above the
    // floor. The search must never visit such a code, and must land within one
    // code of the nearest or end in error. The chain must follow band 0's floor
    // whatever the target, so for a band 1 target the misreads start above it.
    task automatic misread_chain(input string name, input real f_lo, input logic ratio3,
                                 input real exponent, input real fraction);
        bit finished;
        bit pass;
        logic lower_band;
        logic [5:0] nearest;
        real f_target;
        real threshold;
        int distance;
        set_exponent(exponent);
        f_target = output_target(f_lo, ratio3);
        lower_band = expected_band(f_lo, ratio3);
        nearest = nearest_code(f_lo, ratio3, lower_band);
        threshold = 1.05 * f_target;
        if (lower_band)
            threshold = 1.05 * osc.free_running(6'd0, ratio3, 1'b0);
        if (threshold * (1.0 - fraction) <= osc.free_running(6'd0, ratio3, lower_band)) begin
            report(name, 1'b0, "the misread would fall under the floor");
            set_exponent(ExponentNominal);
            return;
        end

        apply_reset();
        osc.misread_above = threshold;
        osc.misread_fraction = fraction;
        configure(f_lo, ratio3, 2'd2);
        en = 1'b1;
        wait_done(search_limit(2'd2), finished);
        repeat (4) @(negedge ref_clk);
        distance = int'(code) - int'(nearest);
        if (ready)
            pass = !error && ready_rises == 1 && band == lower_band && distance >= -1
                   && distance <= 1 && verify_sequence_ok() && search_windows <= MostSearchWindows;
        else
            pass = error && ready_rises == 0;
        pass = pass && finished && highest_trial <= 1.05 * f_target;
        report(name, pass, $sformatf("%s nearest=%0d/%0d highest_trial=%0.4f", outcome(),
                                     lower_band, nearest, highest_trial / f_target));
        osc.misread_above = 0.0;
        osc.misread_fraction = 0.0;
        set_exponent(ExponentNominal);
    endtask

    // The bias starts the oscillator one reference cycle before the first
    // wait ends, so the floor window must still count in full
    task automatic late_start();
        bit finished;
        realtime enabled_at;
        realtime started_at;
        realtime opened_at;
        int expected_floor;
        int floor_error;
        apply_reset();
        osc.start_delay = (dut.SETTLE - 2) * RefNominal;
        configure(1.80e9, 1'b0, 2'd2);
        en = 1'b1;
        @(posedge osc_en);
        enabled_at = $realtime;
        @(posedge dut.gate);
        opened_at = $realtime;
        started_at = osc.enabled_at + osc.start_delay;
        wait_done(search_limit(2'd2), finished);
        osc.start_delay = 0.0;

        expected_floor = $rtoi(osc.free_running(6'd0, 1'b0, 1'b0) / 2.0 * window_cycles(2'd2)
                               * RefNominal * 1.0e-9);
        floor_error = int'(dut.floor_count) - expected_floor;
        report("bias_starts_late",
               finished && ended_ready(1.80e9, 1'b0) && started_at < opened_at
               && opened_at - started_at <= 2.0 * RefNominal && floor_error >= -1 && floor_error <= 1,
               $sformatf("%s started=%0.1fns opened=%0.1fns after osc_en floor=%0d expected=%0d",
                         outcome(), started_at - enabled_at, opened_at - enabled_at,
                         dut.floor_count, expected_floor));
    endtask

    // Searches on window counts read from the file named by +table=. The file
    // holds the number of cases, a "target window_setting lock_counts" line
    // for each, and "band code count true_count" for every band and code.
    task automatic table_cases();
        string path;
        int file;
        int case_count;
        int targets[16];
        int settings[16];
        int locks[16];
        bit loaded;
        bit finished;
        bit pass;
        logic lower_band;
        int nearest;
        int distance;
        if (!$value$plusargs("table=%s", path)) begin
            report("table_file", 1'b0, "no +table= file given");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            report("table_file", 1'b0, {"cannot open ", path});
            return;
        end
        loaded = ($fscanf(file, "%d\n", case_count) == 1) && case_count > 0 && case_count <= 16;
        for (int index = 0; loaded && index < case_count; index++)
            loaded = ($fscanf(file, "%d %d %d\n", targets[index], settings[index],
                              locks[index]) == 3) && settings[index] >= 0 && settings[index] <= 3;
        if (loaded)
            table_osc.load(file, loaded);
        $fclose(file);
        if (!loaded) begin
            report("table_file", 1'b0, {"unreadable table ", path});
            return;
        end

        table_osc.ref_period = RefNominal;
        for (int index = 0; index < case_count; index++) begin
            apply_reset();
            use_table = 1'b1;
            div3 = 1'b0;
            win = settings[index][1:0];
            target = targets[index][17:0];
            table_osc.window = window_cycles(win);
            table_osc.lock_counts = locks[index];
            en = 1'b1;
            wait_done(search_limit(win), finished);
            repeat (4) @(negedge ref_clk);
            $display("TABLE target=%0d window=%0d lock=%0d finished=%0b band=%0b code=%0d ready=%0b error=%0b windows=%0s",
                     target, table_osc.window, locks[index], finished, band, code, ready, error,
                     window_log);

            // The nearest code by the true counts, and whether it can lock
            lower_band = table_osc.true_counts[0][0] > targets[index];
            nearest = 0;
            for (int c = 1; c < 64; c++)
                if ($abs(table_osc.true_counts[lower_band][c] - targets[index])
                    < $abs(table_osc.true_counts[lower_band][nearest] - targets[index]))
                    nearest = c;
            distance = int'(code) - nearest;
            if (ready)
                pass = !error && ready_rises == 1 && band == lower_band && distance >= -1
                       && distance <= 1 && verify_sequence_ok() && search_windows <= MostSearchWindows;
            else
                pass = error && ready_rises == 0
                       && $abs(table_osc.true_counts[lower_band][nearest] - targets[index]) > locks[index];
            report($sformatf("table_target_%0d", targets[index]), finished && pass,
                   $sformatf("%s nearest=%0d/%0d", outcome(), lower_band, nearest));
        end
        use_table = 1'b0;
    endtask

    initial begin
        $display("tb_ilfd_trim: reference %0.1f MHz, SETTLE %0d, TRIAL_WAIT %0d",
                 1.0e3 / RefNominal, dut.SETTLE, dut.TRIAL_WAIT);
        set_exponent(ExponentNominal);

        // Tables alone, for the comparison with the Python search
        if ($test$plusargs("table_only")) begin
            table_cases();
            $display("summary failures=%0d cases=%0d", failures, cases);
            $finish;
        end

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

        // Tuning laws at both ends of the measured exponents
        exponent_case("exponent_068_low", 0.68, 1.70e9, 1'b0);
        exponent_case("exponent_068_high", 0.68, 1.86e9, 1'b0);
        exponent_case("exponent_068_divide3", 0.68, 1.80e9, 1'b1);
        exponent_case("exponent_097_low", 0.97, 1.70e9, 1'b0);
        exponent_case("exponent_097_high", 0.97, 1.90e9, 1'b0);
        exponent_case("exponent_097_divide3", 0.97, 1.90e9, 1'b1);
        exponent_case("exponent_097_band1", 0.97, 1.10e9, 1'b0);

        // A chain that reads 5 to 20% low above 1.05 times the target
        for (int percent = 5; percent <= 20; percent += 5) begin
            misread_chain($sformatf("misread_%0d_divide2_1p70", percent), 1.70e9, 1'b0, 0.83,
                          percent / 100.0);
            misread_chain($sformatf("misread_%0d_divide2_1p90", percent), 1.90e9, 1'b0, 0.83,
                          percent / 100.0);
            misread_chain($sformatf("misread_%0d_slow_law", percent), 1.80e9, 1'b0, 0.68,
                          percent / 100.0);
            misread_chain($sformatf("misread_%0d_fast_law", percent), 1.80e9, 1'b0, 0.97,
                          percent / 100.0);
            misread_chain($sformatf("misread_%0d_divide3", percent), 1.80e9, 1'b1, 0.89,
                          percent / 100.0);
            misread_chain($sformatf("misread_%0d_band1", percent), 1.20e9, 1'b0, 0.89,
                          percent / 100.0);
        end

        late_start();
        table_cases();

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
