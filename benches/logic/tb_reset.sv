// Reset test of roamac_sar: rst_n asserted across the hold, the trim search and conversion.
`timescale 1ns/1ps

module tb_reset #(
    parameter int NCOL = 1
);
    import roamac_column::*;

    // FRAME
    localparam real T_CLK      = 5.0;
    localparam int  SYNC       = 2;
    localparam int  CAL_HOLD   = 8;
    localparam int  FRAME      = 10;
    localparam int  CAL_START  = SYNC + CAL_HOLD;
    localparam int  CONV_START = CAL_START + TRIM_BITS * FRAME;

    // One reset in each place, four times: the hold, every trim frame and conversion
    localparam int N_PLACES = TRIM_BITS + 2;
    localparam int N_RESETS = 4 * N_PLACES;

    // DUT AND COLUMN
    logic                      clk = 1'b0;
    logic                      rst_n = 1'b1;
    logic [NCOL-1:0]           cmp;
    logic                      col_rst, compute, cmp_en, valid, cal_done;
    logic [5*NCOL-1:0]         dac, code;
    logic [TRIM_BITS*NCOL-1:0] trim;
    logic [NCOL-1:0]           over, cal_fail;

    // The SAR's default trim width must be the bank's: a port of another width stops the
    // compile with a warning.
    roamac_sar #(.NCOL(NCOL)) u_sar (
        .clk, .rst_n, .cmp, .col_rst, .compute, .dac, .trim, .cmp_en, .code, .valid, .over,
        .cal_done, .cal_fail
    );

    roamac_column_model #(.NCOL(NCOL)) u_column (
        .clk, .col_rst, .compute, .cmp_en, .dac, .trim, .cmp
    );

    always #(T_CLK / 2) clk = ~clk;

    // RANDOM NUMBERS FROM THE COMMAND LINE'S SEED
    int seed, seed_given;

    function automatic int draw(int low, int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // UNKNOWN OUTPUTS
    // Sampled mid-cycle, just after every rising edge and just after every edge of rst_n,
    // from the first assertion of rst_n on.
    int  checks = 0, unknowns = 0, failures = 0;
    bit  armed = 0;

    localparam int WIDTH = ((TRIM_BITS > 5) ? TRIM_BITS : 5) * NCOL;

    task automatic probe(logic [WIDTH-1:0] value, string name);
        checks++;
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= 20)
                $display("UNKNOWN t=%0.3f ns: %s = %b", $realtime, name, value);
        end
    endtask

    task automatic sample();
        probe(col_rst, "col_rst");
        probe(compute, "compute");
        probe(dac, "dac");
        probe(trim, "trim");
        probe(cmp_en, "cmp_en");
        probe(code, "code");
        probe(valid, "valid");
        probe(over, "over");
        probe(cal_done, "cal_done");
        probe(cal_fail, "cal_fail");
    endtask

    always @(negedge clk) if (armed) sample();
    always @(posedge clk) if (armed) #0.2 sample();
    always @(rst_n) if (armed) #0.1 sample();

    // EDGES SINCE RELEASE, COUNTS IN c0
    int edge_n = 0;
    int valids = 0;

    always @(posedge clk) begin
        edge_n++;
        if (edge_n >= CONV_START && (edge_n - CONV_START) % FRAME == 0) begin
            #0.5;
            for (int c = 0; c < NCOL; c++) u_column.set_count(c, real'(draw(0, 16)));
        end
    end

    always @(posedge valid) valids++;

    // After a release that ran into conversion, the SAR must have finished its search and
    // returned codes.
    task automatic check_running(int ran, int k);
        if (ran >= CONV_START + 2 * FRAME) begin
            checks++;
            if (cal_done !== 1'b1 || valids == 0) begin
                failures++;
                $display("FAIL reset %0d: %0d cycles after release, cal_done %b, %0d codes",
                         k, ran, cal_done, valids);
            end
        end
    endtask

    // RESET EVENTS
    int place, target, steps;

    initial begin
        if (!$value$plusargs("seed=%d", seed_given)) begin
            $display("ERROR: no +seed=N");
            $fatal(1);
        end
        seed = seed_given;
        $display("tb_reset: %0d columns, seed %0d", NCOL, seed_given);

        // power-up: registers unknown until the first assertion
        repeat (2) @(posedge clk);
        #1.3;
        armed = 1;

        for (int k = 0; k <= N_RESETS; k++) begin
            rst_n = 1'b0;
            // offsets in trim steps, up to 2.5 steps beyond the range either way
            for (int c = 0; c < NCOL; c++) begin
                steps = draw(-TRIM_TOP / 2 - 3, TRIM_TOP / 2 + 3);
                u_column.set_column(c, 0.0, real'(steps) * TRIM_STEP, 0);
            end

            // released after a glitch of 0.1 ns up to five cycles, every fourth time at an edge
            #(draw(100, 25000) / 1000.0);
            if (k % 4 == 1) @(posedge clk);
            rst_n  = 1'b1;
            edge_n = 0;
            valids = 0;

            // the next assertion in its place, at a rising edge every fourth time
            place = (k + 1) % N_PLACES;
            if (k == N_RESETS)
                target = CONV_START + 3 * FRAME;
            else if (place == 0)
                target = draw(0, CAL_START - 1);
            else if (place <= TRIM_BITS)
                target = CAL_START + FRAME * (place - 1) + draw(0, FRAME - 1);
            else
                target = CONV_START + draw(0, 6 * FRAME - 1);
            wait (edge_n == target);
            if (k % 4 != 3) #(draw(1, 4999) / 1000.0);
            if (k < N_RESETS)
                $display("reset %0d at %0.3f ns: cycle %0d after the release, place %0d",
                         k + 1, $realtime, edge_n, place);
            check_running(edge_n, k);
        end

        @(negedge clk);
        $display("reset summary: ncol=%0d seed=%0d resets=%0d checks=%0d unknowns=%0d failures=%0d",
                 NCOL, seed_given, N_RESETS + 1, checks, unknowns, failures);
        $finish;
    end

    initial begin
        #(T_CLK * 20000);
        $display("ERROR: reset test timed out");
        $fatal(1);
    end

endmodule
