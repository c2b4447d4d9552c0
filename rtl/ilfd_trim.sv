// ILFD23 trim search

// Clock gate on clk_half. The kit's integrated clock-gating cell is placed
// for synthesis so that the flow times its latch; simulation uses the same
// latch-and-AND function.
module ilfd_trim_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule


// Clock buffer after a divider's register. The kit's cell gives the flow a
// gate output on which to create the divided clock, because one created on
// the register's own output stops the clock tree builder.
module ilfd_trim_clock_buffer (
    input  logic clk,
    output logic buffered_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_1 buffer_cell (
        .A (clk),
        .X (buffered_clk)
    );
`else
    assign buffered_clk = clk;
`endif

endmodule


// Halved-output counter in the clk_half domain
module ilfd_trim_counter (
    input  logic        clk_half,
    input  logic        en,
    input  logic        count_clear,
    input  logic        gate,
    output logic [3:0]  johnson,
    output logic [13:0] upper
);

    logic [1:0] reset_sync;
    logic [1:0] release_sync;
    logic [1:0] gate_sync;
    logic       counting_clk;
    logic       eights_clk;

    // Release the en reset
    always_ff @(posedge clk_half or negedge en)
        if (!en)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // Release the clear
    always_ff @(posedge clk_half or posedge count_clear)
        if (count_clear)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    // Synchronise the window gate
    always_ff @(posedge clk_half or negedge reset_sync[1])
        if (!reset_sync[1])
            gate_sync <= 2'b00;
        else
            gate_sync <= {gate_sync[0], gate};

    ilfd_trim_clock_gate clock_gate (
        .clk       (clk_half),
        .enable    (gate_sync[1]),
        .gated_clk (counting_clk)
    );

    // Count the low three bits in a Johnson ring
    always_ff @(posedge counting_clk or negedge release_sync[1])
        if (!release_sync[1])
            johnson <= 4'b0000;
        else
            johnson <= {johnson[2:0], ~johnson[3]};

    ilfd_trim_clock_buffer eights_buffer (
        .clk          (johnson[3]),
        .buffered_clk (eights_clk)
    );

    // Count eights, holding at all ones. The falling edge of johnson[3] ends
    // each ring cycle, so the count reads as {upper, ring state} directly.
    always_ff @(negedge eights_clk or negedge release_sync[1])
        if (!release_sync[1])
            upper <= '0;
        else if (~&upper)
            upper <= upper + 14'd1;

endmodule


module ilfd_trim #(
    parameter int SETTLE     = 48,
    parameter int TRIAL_WAIT = 2
) (
    input  logic        clk_half,
    input  logic        ref_clk,
    input  logic        en,
    input  logic        div3,
    input  logic [17:0] target,
    input  logic [1:0]  win,
    output logic [5:0]  code,
    output logic        band,
    output logic        inj_en,
    output logic        osc_en,
    output logic        div3_q,
    output logic        ready,
    output logic        error
);

    localparam int LongestWait = (SETTLE > TRIAL_WAIT) ? SETTLE : TRIAL_WAIT;
    localparam int TimerBits = $clog2((LongestWait > 2048) ? LongestWait : 2048);
    localparam int BandWait = 8;
    localparam int VerifyWait = 8;
    localparam int BaseUnits = 64;
    localparam int StepCodes = 4;

    typedef enum logic [2:0] {
        PREPARE,
        WINDOW,
        DRAIN,
        EVALUATE,
        PREDICT,
        DONE
    } phase_t;

    typedef enum logic [1:0] {
        FLOOR,
        TRIAL,
        VERIFY,
        VERIFY_NEIGHBOUR
    } step_t;

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic [1:0]           div3_sync;

    phase_t               phase;
    step_t                step;
    logic [TimerBits-1:0] timer;
    logic                 gate;
    logic                 count_clear;
    logic [13:0]          sample_upper;
    logic [3:0]           sample_johnson;
    logic [16:0]          floor_count;
    logic [16:0]          kept_count;
    logic [16:0]          high_count;
    logic [5:0]           low_code;
    logic [5:0]           high_code;
    logic                 high_known;
    logic [2:0]           predict_bit;
    logic [5:0]           predicted;
    logic                 verify_passed;
    logic                 verify_below;

    logic [3:0]           johnson;
    logic [13:0]          upper;

    logic [TimerBits-1:0] prepare_last;
    logic [TimerBits-1:0] window_last;
    logic [2:0]           low_count;
    logic [16:0]          measured;
    logic [17:0]          measured_error;
    logic [17:0]          tolerance;
    logic                 within_tolerance;

    logic [5:0]           candidate;
    logic [7:0]           candidate_units;
    logic [24:0]          candidate_load;
    logic [24:0]          target_load;
    logic [5:0]           predicted_next;
    logic [5:0]           first_code;

    logic                 plausible;
    logic                 kept;
    logic [5:0]           next_low_code;
    logic [16:0]          next_kept_count;
    logic [5:0]           next_high_code;
    logic [16:0]          next_high_count;
    logic                 next_high_known;
    logic                 high_plausible;
    logic [17:0]          high_error;
    logic [17:0]          kept_error;
    logic [5:0]           step_code;
    logic [5:0]           bisect_code;
    logic                 search_done;
    logic [5:0]           chosen_code;

    // The clear is released one cycle before the gate opens, so every wait
    // needs two cycles at least.
    initial begin
        if (SETTLE < 2 || TRIAL_WAIT < 2)
            $fatal(1, "SETTLE and TRIAL_WAIT must each be at least 2 reference cycles");
    end

    // Release the en reset
    always_ff @(posedge ref_clk or negedge en)
        if (!en)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the ratio pin
    always_ff @(posedge ref_clk or negedge en)
        if (!en)
            div3_sync <= 2'b00;
        else
            div3_sync <= {div3_sync[0], div3};

    ilfd_trim_counter counter (
        .clk_half    (clk_half),
        .en          (en),
        .count_clear (count_clear),
        .gate        (gate),
        .johnson     (johnson),
        .upper       (upper)
    );

    // Select wait and window lengths
    always_comb begin
        case (step)
            FLOOR:            prepare_last = band ? TimerBits'(BandWait - 1)
                                                  : TimerBits'(SETTLE - 1);
            VERIFY,
            VERIFY_NEIGHBOUR: prepare_last = TimerBits'(VerifyWait - 1);
            default:          prepare_last = TimerBits'(TRIAL_WAIT - 1);
        endcase
        case (win)
            2'd0:    window_last = TimerBits'(3);
            2'd1:    window_last = TimerBits'(31);
            2'd2:    window_last = TimerBits'(255);
            default: window_last = TimerBits'(2047);
        endcase
    end

    // Decode the sampled count
    always_comb begin
        case (sample_johnson)
            4'b0001: low_count = 3'd1;
            4'b0011: low_count = 3'd2;
            4'b0111: low_count = 3'd3;
            4'b1111: low_count = 3'd4;
            4'b1110: low_count = 3'd5;
            4'b1100: low_count = 3'd6;
            4'b1000: low_count = 3'd7;
            default: low_count = 3'd0;
        endcase
        measured = (&sample_upper) ? '1 : {sample_upper, low_count};
    end

    // Predict the first trial from the floor on a linear law, one bit a cycle
    always_comb begin
        candidate = predicted | (6'd1 << predict_bit);
        candidate_units = 8'(BaseUnits) + {2'b00, candidate};
        candidate_load = floor_count * candidate_units;
        target_load = target * 7'(BaseUnits);
        predicted_next = (candidate_load <= target_load) ? candidate : predicted;
        first_code = (predicted_next > 6'd3) ? predicted_next - 6'd2 : 6'd1;
    end

    // Judge a trial and pick the next code. A count below the floor or the
    // kept count is taken as too fast, because a chain that misses edges
    // reads slow.
    always_comb begin
        plausible = (measured >= floor_count) && (measured >= kept_count);
        kept = plausible && ({1'b0, measured} < target);

        next_low_code   = kept ? code : low_code;
        next_kept_count = kept ? measured : kept_count;
        next_high_code  = kept ? high_code : code;
        next_high_count = kept ? high_count : measured;
        next_high_known = high_known || !kept;

        step_code = (next_low_code > 6'(63 - StepCodes)) ? 6'd63 : next_low_code + 6'(StepCodes);
        bisect_code = 6'(({1'b0, next_low_code} + {1'b0, next_high_code}) >> 1);
        if (next_high_known)
            search_done = (next_high_code - next_low_code) < 6'd2;
        else
            search_done = (next_low_code == 6'd63);

        high_plausible = (next_high_count >= floor_count) && (next_high_count >= next_kept_count);
        high_error = ({1'b0, next_high_count} > target) ? {1'b0, next_high_count} - target
                                                        : target - {1'b0, next_high_count};
        kept_error = ({1'b0, next_kept_count} > target) ? {1'b0, next_kept_count} - target
                                                        : target - {1'b0, next_kept_count};
        if (next_high_known && next_high_code == next_low_code + 6'd1 && high_plausible
            && high_error < kept_error)
            chosen_code = next_high_code;
        else
            chosen_code = next_low_code;
    end

    // Check a verify window
    always_comb begin
        measured_error = ({1'b0, measured} > target) ? {1'b0, measured} - target
                                                     : target - {1'b0, measured};
        tolerance = 18'd2 + (target >> 13);
        within_tolerance = (measured_error <= tolerance);
    end

    // Run the search
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            phase          <= PREPARE;
            step           <= FLOOR;
            timer          <= '0;
            gate           <= 1'b0;
            count_clear    <= 1'b1;
            sample_upper   <= '0;
            sample_johnson <= '0;
            floor_count    <= '0;
            kept_count     <= '0;
            high_count     <= '0;
            low_code       <= '0;
            high_code      <= '0;
            high_known     <= 1'b0;
            predict_bit    <= 3'd5;
            predicted      <= '0;
            verify_passed  <= 1'b0;
            verify_below   <= 1'b0;
            code           <= '0;
            band           <= 1'b0;
            inj_en         <= 1'b0;
            osc_en         <= 1'b0;
            div3_q         <= 1'b0;
            ready          <= 1'b0;
            error          <= 1'b0;
        end else if (div3_sync[1] != div3_q) begin
            div3_q      <= div3_sync[1];
            phase       <= PREPARE;
            step        <= FLOOR;
            timer       <= '0;
            gate        <= 1'b0;
            count_clear <= 1'b1;
            code        <= '0;
            band        <= 1'b0;
            inj_en      <= 1'b0;
            osc_en      <= 1'b1;
            ready       <= 1'b0;
            error       <= 1'b0;
        end else begin
            osc_en <= 1'b1;
            timer  <= timer + 1'b1;

            case (phase)
                PREPARE: begin
                    // Release the counter one cycle before the gate opens
                    if (timer == prepare_last - 1'b1)
                        count_clear <= 1'b0;
                    if (timer == prepare_last) begin
                        phase <= WINDOW;
                        gate  <= 1'b1;
                        timer <= '0;
                    end
                end

                WINDOW:
                    if (timer == window_last) begin
                        phase <= DRAIN;
                        gate  <= 1'b0;
                        timer <= '0;
                    end

                // Sample the count two cycles after the gate falls. The bus has
                // stopped by then, so it crosses without a synchroniser and the
                // flow treats it as a false path.
                DRAIN:
                    if (timer == TimerBits'(1)) begin
                        phase          <= EVALUATE;
                        sample_upper   <= upper;
                        sample_johnson <= johnson;
                    end

                EVALUATE: begin
                    phase       <= PREPARE;
                    timer       <= '0;
                    count_clear <= 1'b1;

                    case (step)
                        // Drop to band 1 if code 0 of band 0 is already too fast
                        FLOOR:
                            if (!band && {1'b0, measured} > target)
                                band <= 1'b1;
                            else begin
                                floor_count <= measured;
                                kept_count  <= measured;
                                low_code    <= '0;
                                high_known  <= 1'b0;
                                predicted   <= '0;
                                predict_bit <= 3'd5;
                                phase       <= PREDICT;
                            end

                        // Step up until a count reaches the target, then bisect
                        TRIAL: begin
                            low_code   <= next_low_code;
                            kept_count <= next_kept_count;
                            high_code  <= next_high_code;
                            high_count <= next_high_count;
                            high_known <= next_high_known;
                            if (search_done) begin
                                code   <= chosen_code;
                                inj_en <= 1'b1;
                                step   <= VERIFY;
                            end else if (next_high_known)
                                code <= bisect_code;
                            else
                                code <= step_code;
                        end

                        // Move to the neighbouring code for the second verify
                        VERIFY: begin
                            verify_passed <= within_tolerance;
                            verify_below  <= (code == 6'd63);
                            code          <= (code == 6'd63) ? 6'd62 : code + 6'd1;
                            step          <= VERIFY_NEIGHBOUR;
                        end

                        // Restore the chosen code and report. A free-running
                        // oscillator moves by a code step between the two
                        // windows, and only a locked one counts the target twice.
                        default: begin
                            phase <= DONE;
                            code  <= verify_below ? code + 6'd1 : code - 6'd1;
                            if (verify_passed && within_tolerance)
                                ready <= 1'b1;
                            else
                                error <= 1'b1;
                        end
                    endcase
                end

                // Start two codes below the prediction, and never at code 0,
                // which the floor has already counted
                PREDICT: begin
                    predicted <= predicted_next;
                    if (predict_bit == 3'd0) begin
                        code  <= first_code;
                        step  <= TRIAL;
                        phase <= PREPARE;
                        timer <= '0;
                    end else
                        predict_bit <= predict_bit - 3'd1;
                end

                default:
                    timer <= timer;
            endcase
        end

endmodule
