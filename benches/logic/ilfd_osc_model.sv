// ILFD23 oscillator and counter chain models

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

    localparam real BaseUnits = 64.0;

    // Free-running frequency at code 0 of band 0 in divide-by-2, in Hz, and
    // its growth as the DAC current (64 + code units) to this exponent
    real f_base = 600.0e6;
    real exponent = 0.83;
    real band_ratio = 1.37;
    real f_lo = 1.80e9;
    real lock_half_width = 0.045;

    // The toggle flip-flop divides by 4 above this output frequency (0 for never)
    real flop_limit = 0.0;

    // The chain reads this fraction low above misread_above (0 for never)
    real misread_above = 0.0;
    real misread_fraction = 0.0;

    // The bias starts the oscillator this long after osc_en rises, in ns
    real start_delay = 0.0;
    bit  stalled = 1'b0;

    real f_out;
    real f_half;
    real enabled_at = 0.0;
    bit  powered = 1'b0;

    function automatic real free_running(input logic [5:0] trim, input logic ratio3,
                                         input logic lower_band);
        real f;
        f = f_base * (((BaseUnits + trim) / BaseUnits) ** exponent);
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

    // Output frequency as the counter chain passes it on
    function automatic real chain_frequency(input real f);
        if (flop_limit > 0.0 && f > flop_limit)
            return f / 2.0;
        if (misread_above > 0.0 && f > misread_above)
            return f * (1.0 - misread_fraction);
        return f;
    endfunction

    initial begin
        clk_half = 1'b0;
        forever begin
            // Note when the bias is switched on
            if (osc_en !== 1'b1)
                powered = 1'b0;
            else if (!powered) begin
                powered = 1'b1;
                enabled_at = $realtime;
            end

            // Hold the clock while the bias is off or any control is unknown
            if (osc_en !== 1'b1 || stalled || (^{inj_en, div3_q, band, code}) === 1'bx) begin
                clk_half = 1'b0;
                @(osc_en or inj_en or div3_q or band or code or stalled);
            end else if ($realtime < enabled_at + start_delay) begin
                clk_half = 1'b0;
                #1;
            end else begin
                f_out = output_frequency();
                f_half = chain_frequency(f_out) / 2.0;
                #(0.5e9 / f_half) clk_half = ~clk_half;
            end
        end
    end

endmodule


// clk_half from a table of window counts, one for each band and code. Every
// reference cycle emits the edges that a phase accumulator allots it, so that
// any window of W whole cycles at one code counts exactly the table's value.
module ilfd_table_osc (
    input  logic        ref_clk,
    input  logic        osc_en,
    input  logic        inj_en,
    input  logic        band,
    input  logic [5:0]  code,
    input  logic [17:0] target,
    output logic        clk_half
);

    real ref_period = 20.0;
    int  window = 256;
    bit  loaded = 1'b0;

    // Injection pulls the count to the target where the true count lies within
    // lock_counts of it
    int  lock_counts = 0;

    int  counts[2][64];
    int  true_counts[2][64];
    int  accumulator = 0;

    function automatic int count_now();
        int difference;
        difference = true_counts[band][code] - int'(target);
        if (inj_en && difference <= lock_counts && difference >= -lock_counts)
            return int'(target);
        return counts[band][code];
    endfunction

    // Read "band code count true_count" lines, one for each band and code
    task automatic load(input int file, output bit ok);
        int band_read;
        int code_read;
        int count_read;
        int true_read;
        bit seen[2][64];
        ok = 1'b1;
        foreach (seen[b, c])
            seen[b][c] = 1'b0;
        for (int line = 0; line < 128; line++) begin
            if ($fscanf(file, "%d %d %d %d\n", band_read, code_read, count_read, true_read) != 4
                || band_read < 0 || band_read > 1 || code_read < 0 || code_read > 63
                || count_read < 0 || true_read < 0 || seen[band_read][code_read]) begin
                ok = 1'b0;
                return;
            end
            seen[band_read][code_read] = 1'b1;
            counts[band_read][code_read] = count_read;
            true_counts[band_read][code_read] = true_read;
        end
        loaded = 1'b1;
    endtask

    initial
        clk_half = 1'b0;

    always @(posedge ref_clk) begin
        int edges;
        int total;
        real spacing;
        edges = 0;
        if (loaded && osc_en === 1'b1 && (^{inj_en, band, code}) !== 1'bx) begin
            total = accumulator + count_now();
            edges = total / window;
            accumulator = total % window;
        end
        if (edges > 0) begin
            spacing = ref_period / edges;
            #(0.25 * spacing);
            for (int edge_index = 0; edge_index < edges; edge_index++) begin
                clk_half = 1'b1;
                #(0.5 * spacing) clk_half = 1'b0;
                if (edge_index < edges - 1)
                    #(0.5 * spacing);
            end
        end
    end

endmodule
