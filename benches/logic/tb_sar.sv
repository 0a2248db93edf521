// Self-checking testbench of roamac_sar around the behavioural column, for NCOL columns.
`timescale 1ns/1ps

module tb_sar #(
    parameter int NCOL = 1
);
    import roamac_column::*;

    // FRAME
    localparam real T_CLK         = 5.0;                            // 200 MHz
    localparam int  SYNC          = 2;                              // reset synchroniser
    localparam int  CAL_HOLD      = 8;                              // colsw held closed after reset
    localparam int  FRAME         = 10;
    localparam int  CAL_START     = SYNC + CAL_HOLD;                // edge starting trim frame 0
    localparam int  CONV_START    = CAL_START + TRIM_BITS * FRAME;  // edge raising cal_done
    localparam real FIRST_CODE_NS = 1000.0;

    // TEST SET
    localparam int N_OFFSETS = 17;
    localparam int N_FLIPS   = 3;
    localparam int N_ROUNDS  = N_OFFSETS + N_FLIPS;
    localparam int N_COUNTS  = 23;
    localparam int N_FRAMES  = N_COUNTS + 1;                 // the last one reads out the last code

    // Raw offsets in trim steps from mid-range: beyond the range either way, near both ends,
    // and inside. Those inside leave 0.6 step at their trim code and those at the ends 0.3 or
    // 0.4 step, so that colsw's opening step (under 0.2 step) moves none of them.
    function automatic real offset_steps(int i);
        case (i)
            0:  return -45.0;
            1:  return -31.9;
            2:  return -31.2;
            3:  return -29.9;
            4:  return -24.9;
            5:  return -18.9;
            6:  return -9.9;
            7:  return -0.9;
            8:  return 0.1;
            9:  return 1.1;
            10: return 7.1;
            11: return 17.1;
            12: return 24.1;
            13: return 29.1;
            14: return 31.1;
            15: return 31.9;
            16: return 43.0;
            default: return 0.0;
        endcase
    endfunction

    // Every count of the column, then counts above its range
    function automatic real count_of(int i);
        if (i < 17) return real'(i);
        case (i)
            17: return 17.0;
            18: return 18.0;
            19: return 19.0;
            20: return 24.0;
            21: return 31.0;
            default: return 40.0;
        endcase
    endfunction

    // DUT AND COLUMN
    logic                      clk = 1'b0;
    logic                      rst_n = 1'b0;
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

    // CHECK ACCOUNTING
    typedef enum int {CONTROL, SEQUENCE, DAC, TRIM, CAL_FAIL, CODE, OVER, TIMING, COVERAGE,
                      N_KINDS} kind_t;
    int checks = 0;
    int failures = 0;
    int failed_kind [N_KINDS];
    int round_n = 0;

    initial for (int k = 0; k < N_KINDS; k++) failed_kind[k] = 0;

    function automatic string kind_name(int k);
        case (k)
            CONTROL:  return "controls";
            SEQUENCE: return "sequence";
            DAC:      return "dac";
            TRIM:     return "trim";
            CAL_FAIL: return "cal_fail";
            CODE:     return "code";
            OVER:     return "over";
            TIMING:   return "timing";
            default:  return "coverage";
        endcase
    endfunction

    // Values up to the wider of the DAC and trim codes, compared zero-extended
    localparam int WIDTH = (TRIM_BITS > 5) ? TRIM_BITS : 5;
    typedef logic [WIDTH-1:0] value_t;

    task automatic check(int kind, value_t got, value_t want, string what, int column);
        checks++;
        if (got !== want) begin
            failures++;
            failed_kind[kind]++;
            if (failures <= 30)
                $display("FAIL t=%0.1f ns round %0d column %0d: %s = %b, expected %b",
                         $realtime, round_n, column, what, got, want);
        end
    endtask

    // EXPECTATIONS OF THE ROUND
    real offset_v  [NCOL];
    int  trim_want [NCOL];
    int  code_want [N_FRAMES][NCOL];

    // CYCLE COUNT FROM RESET RELEASE
    // The cycle started by rising edge n after the release of rst_n has number n.
    int  edge_n = 0;
    bit  running = 0;
    real t_release = 0.0;

    int  next_frame;
    real next_count;

    always @(posedge clk) begin
        if (running) begin
            edge_n++;
            // next frame's counts, in c0 while compute is low
            if (edge_n >= CONV_START && (edge_n - CONV_START) % FRAME == 0) begin
                next_frame = (edge_n - CONV_START) / FRAME;
                #0.5;
                if (next_frame < N_FRAMES)
                    for (int c = 0; c < NCOL; c++) begin
                        next_count = count_of((next_frame + 5 * c) % N_COUNTS);
                        u_column.set_count(c, next_count);
                        if (next_frame == 0) u_column.set_flip(c, 0);
                        code_want[next_frame][c] = code_expected(next_count, offset_v[c],
                                                                 trim_want[c]);
                    end
            end
        end
    end

    // PER-CYCLE CHECKS, MID-CYCLE
    always @(negedge clk) if (running) check_cycle();

    task automatic check_cycle();
        int  n, ph, frame;
        bit  in_cal, in_conv;
        value_t want;
        n       = edge_n;
        in_cal  = (n >= CAL_START) && (n < CONV_START);
        in_conv = (n >= CONV_START);
        ph      = in_conv ? (n - CONV_START) % FRAME : in_cal ? (n - CAL_START) % FRAME : 0;
        frame   = in_conv ? (n - CONV_START) / FRAME : in_cal ? (n - CAL_START) / FRAME : 0;

        // shared controls
        check(CONTROL, col_rst, (in_cal || in_conv) ? (ph == 1 || ph == 2) : 1'b1, "col_rst", -1);
        check(CONTROL, compute, in_conv && ph >= 4, "compute", -1);
        check(CONTROL, cmp_en, in_conv ? ph >= 5 : in_cal ? (ph >= 5 && ph <= 7) : 1'b0,
              "cmp_en", -1);
        check(SEQUENCE, valid, in_conv && ph == 0 && frame >= 1, "valid", -1);
        check(SEQUENCE, cal_done, in_conv, "cal_done", -1);

        for (int c = 0; c < NCOL; c++) begin
            // DAC: zero up to c4, then the decided bits above the one under trial
            want = '0;
            if (in_conv && ph >= 5) begin
                int k = 9 - ph;
                want = value_t'(code_want[frame][c]) & ~((value_t'(2) << k) - value_t'(1));
                want = want | (value_t'(1) << k);
            end
            check(DAC, dac[5*c +: 5], want, "dac", c);

            // trim: bit under trial set in c0..c7, decided from c8
            want = '0;
            if (in_cal) begin
                int k = TRIM_BITS - 1 - frame;
                want = value_t'(trim_want[c]) & ~((value_t'(1) << k) - value_t'(1));
                if (ph <= 7) want = want | (value_t'(1) << k);
            end else if (in_conv) begin
                want = value_t'(trim_want[c]);
            end
            check(TRIM, trim[TRIM_BITS*c +: TRIM_BITS], want, "trim", c);

            want = value_t'(in_conv && (trim_want[c] == 0 || trim_want[c] == TRIM_TOP));
            check(CAL_FAIL, cal_fail[c], want, "cal_fail", c);

            // code of the previous frame, registered in c0 and held
            want = (in_conv && frame >= 1) ? value_t'(code_want[frame - 1][c]) : '0;
            check(CODE, code[5*c +: 5], want, "code", c);
            check(OVER, over[c], (in_conv && frame >= 1) ? code_want[frame - 1][c] >= 18 : 1'b0,
                  "over", c);
        end
    endtask

    // CALIBRATION TIME
    real cal_done_ns = -1.0, first_valid_ns = -1.0;
    real round_cal_done, round_first_valid;

    always @(posedge cal_done) if (running) round_cal_done = $realtime - t_release;
    always @(posedge valid)
        if (running && round_first_valid < 0.0) round_first_valid = $realtime - t_release;

    // COVERAGE OF THE TEST SET
    // The offsets are in trim steps, so the set must still reach both ends of the range, the
    // codes between them, and every trim bit kept and dropped, once the column's figures
    // change.
    bit seen_below = 0, seen_above = 0;
    bit seen_trim [TRIM_TOP + 1];

    initial for (int k = 0; k <= TRIM_TOP; k++) seen_trim[k] = 0;

    task automatic check_coverage();
        int codes, bits;
        codes = 0;
        bits  = 0;
        for (int k = 1; k < TRIM_TOP; k++) codes += seen_trim[k];
        for (int b = 0; b < TRIM_BITS; b++) begin
            bit kept = 0, dropped = 0;
            for (int k = 1; k < TRIM_TOP; k++)
                if (seen_trim[k]) begin
                    if ((k >> b) % 2 == 1) kept = 1;
                    else                   dropped = 1;
                end
            bits += kept && dropped;
        end
        checks++;
        if (!seen_below || !seen_above || codes < 10 || bits < TRIM_BITS) begin
            failures++;
            failed_kind[COVERAGE]++;
            $display({"FAIL test set: offset below the range %0d, above %0d, trim codes ",
                      "inside %0d, bits both kept and dropped %0d of %0d"},
                     seen_below, seen_above, codes, bits, TRIM_BITS);
        end
    endtask

    // ROUNDS
    // Each round resets the SAR, gives every column its own offset, and converts every
    // count. The last rounds invert one of the three decisions of every trim frame, as a
    // disturbance that the majority must reject; conversions then run undisturbed.
    task automatic run_round(int r);
        round_n = r;
        for (int c = 0; c < NCOL; c++) begin
            int index = (r < N_OFFSETS) ? (r + 5 * c) % N_OFFSETS : 4 + (r + c) % 10;
            int flip  = (r < N_OFFSETS) ? 0 : 1 + (r - N_OFFSETS + c) % 3;
            offset_v[c]  = offset_steps(index) * TRIM_STEP;
            trim_want[c] = trim_expected(offset_v[c]);
            u_column.set_column(c, count_of((5 * c) % N_COUNTS), offset_v[c], flip);
            $display("round %0d column %0d: offset %0.2f mV, flipped firing %0d, trim %0d expected",
                     r, c, offset_v[c] * 1e3, flip, trim_want[c]);
            if (trim_want[c] == 0 && INJECTION + offset_at(offset_v[c], 0) <= 0.0) seen_below = 1;
            if (trim_want[c] == TRIM_TOP) seen_above = 1;
            if (trim_want[c] > 0 && trim_want[c] < TRIM_TOP) seen_trim[trim_want[c]] = 1;
        end

        @(negedge clk);
        running = 0;
        rst_n   = 1'b0;
        repeat (3) @(negedge clk);
        #1.0;
        rst_n             = 1'b1;
        t_release         = $realtime;
        edge_n            = 0;
        round_cal_done    = -1.0;
        round_first_valid = -1.0;
        running           = 1;

        wait (edge_n == CONV_START + N_FRAMES * FRAME);
        @(negedge clk);
        running = 0;

        checks++;
        if (round_first_valid < 0.0 || round_first_valid > FIRST_CODE_NS) begin
            failures++;
            failed_kind[TIMING]++;
            $display("FAIL round %0d: first valid code at %0.1f ns after release", r,
                     round_first_valid);
        end
        if (r == 0) begin
            cal_done_ns    = round_cal_done;
            first_valid_ns = round_first_valid;
        end
    endtask

    initial begin
        #(T_CLK * 20000);
        $display("ERROR: testbench timed out");
        $fatal(1);
    end

    initial begin
        $display("tb_sar: %0d columns, LSB %0.3f mV, trim step %0.3f mV, %0d trim bits", NCOL,
                 LSB * 1e3, TRIM_STEP * 1e3, TRIM_BITS);
        repeat (2) @(negedge clk);
        for (int r = 0; r < N_ROUNDS; r++) run_round(r);
        check_coverage();
        for (int k = 0; k < N_KINDS; k++)
            $display("failures %s = %0d", kind_name(k), failed_kind[k]);
        $display("summary: ncol=%0d checks=%0d failures=%0d cal_done_ns=%0.3f first_valid_ns=%0.3f",
                 NCOL, checks, failures, cal_done_ns, first_valid_ns);
        $finish;
    end

endmodule
