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

    // Count eights, holding at all ones. The falling edge of johnson[3] ends
    // each ring cycle, so the count reads as {upper, ring state} directly.
    always_ff @(negedge johnson[3] or negedge release_sync[1])
        if (!release_sync[1])
            upper <= '0;
        else if (~&upper)
            upper <= upper + 14'd1;

endmodule


module ilfd_trim #(
    parameter int SETTLE     = 24,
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

    typedef enum logic [2:0] {
        PREPARE,
        WINDOW,
        DRAIN,
        EVALUATE,
        DONE
    } phase_t;

    typedef enum logic [2:0] {
        FLOOR,
        TRIAL,
        NEIGHBOUR,
        VERIFY,
        VERIFY_NEIGHBOUR
    } step_t;

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic [1:0]           div3_sync;

    phase_t               phase;
    step_t                step;
    logic [TimerBits-1:0] timer;
    logic [2:0]           trial_bit;
    logic                 gate;
    logic                 count_clear;
    logic [13:0]          sample_upper;
    logic [3:0]           sample_johnson;
    logic [16:0]          floor_count;
    logic [16:0]          kept_count;
    logic                 verify_passed;
    logic                 verify_below;

    logic [3:0]           johnson;
    logic [13:0]          upper;

    logic [TimerBits-1:0] prepare_last;
    logic [TimerBits-1:0] window_last;
    logic [2:0]           low_count;
    logic [16:0]          measured;
    logic [17:0]          measured_error;
    logic [17:0]          kept_error;
    logic [17:0]          tolerance;
    logic                 plausible;
    logic [5:0]           trial_code;
    logic [5:0]           searched_code;
    logic                 within_tolerance;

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

    // Compare against the target
    always_comb begin
        measured_error = ({1'b0, measured} > target) ? {1'b0, measured} - target
                                                     : target - {1'b0, measured};
        kept_error = ({1'b0, kept_count} > target) ? {1'b0, kept_count} - target
                                                   : target - {1'b0, kept_count};
        tolerance = 18'd2 + (target >> 13);
        within_tolerance = (measured_error <= tolerance);
        plausible = (measured >= floor_count) && (measured >= kept_count);
        trial_code = code;
        if (!(plausible && ({1'b0, measured} < target)))
            trial_code[trial_bit] = 1'b0;
        searched_code = trial_code;
        if (trial_bit != 3'd0)
            searched_code[trial_bit - 3'd1] = 1'b1;
    end

    // Run the search
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            phase          <= PREPARE;
            step           <= FLOOR;
            timer          <= '0;
            trial_bit      <= 3'd5;
            gate           <= 1'b0;
            count_clear    <= 1'b1;
            sample_upper   <= '0;
            sample_johnson <= '0;
            floor_count    <= '0;
            kept_count     <= '0;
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
                                trial_bit   <= 3'd5;
                                code        <= 6'b100000;
                                step        <= TRIAL;
                            end

                        TRIAL: begin
                            if (plausible && ({1'b0, measured} < target))
                                kept_count <= measured;
                            if (trial_bit != 3'd0) begin
                                trial_bit <= trial_bit - 3'd1;
                                code      <= searched_code;
                            end else if (trial_code != 6'd63) begin
                                code <= trial_code + 6'd1;
                                step <= NEIGHBOUR;
                            end else begin
                                code   <= trial_code;
                                inj_en <= 1'b1;
                                step   <= VERIFY;
                            end
                        end

                        // Keep code + 1 only if it counted nearer the target
                        NEIGHBOUR: begin
                            if (!(plausible && (measured_error < kept_error)))
                                code <= code - 6'd1;
                            inj_en <= 1'b1;
                            step   <= VERIFY;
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

                default:
                    timer <= timer;
            endcase
        end

endmodule
