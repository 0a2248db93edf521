// Trim search, binary search and phase sequencer of the Roamac column's SAR readout.

module roamac_sar #(
    parameter int NCOL      = 1,        // columns, trimmed and converted in parallel
    parameter int TRIM_BITS = 6,        // comparator trim code, one search frame a bit
    parameter int CAL_HOLD  = 8         // cycles colsw stays closed after reset
) (
    input  logic                      clk,
    input  logic                      rst_n,      // asynchronous, active low
    // column c in bit c of a vector port, in bits 5c+4..5c of dac and code, and in bits
    // TRIM_BITS*c+TRIM_BITS-1..TRIM_BITS*c of trim
    input  logic [NCOL-1:0]           cmp,        // 1: col above VCM (plus offset)
    output logic                      col_rst,    // 1: colsw closed
    output logic                      compute,    // 1: bitcells and the half-LSB cap compute
    output logic [5*NCOL-1:0]         dac,        // 1: that DAC bit's bottom plate to VSS
    output logic [TRIM_BITS*NCOL-1:0] trim,       // comparator trim code
    output logic                      cmp_en,     // 1: comparator fires in this cycle's low half
    output logic [5*NCOL-1:0]         code,       // last result
    output logic                      valid,      // 1 for the cycle (c0) in which code is new
    output logic [NCOL-1:0]           over,       // code >= 18: out of the count's range
    output logic                      cal_done,   // trim search finished
    output logic [NCOL-1:0]           cal_fail    // trim search ended at 0 or all ones
);

    typedef enum logic [1:0] {HOLD, CAL, CONV} mode_t;

    // One trial bit serves the trim search and the DAC search in turn
    localparam int SEL_BITS = (TRIM_BITS > 5) ? TRIM_BITS : 5;
    localparam logic [SEL_BITS-1:0] TRIM_FIRST = SEL_BITS'(1) << (TRIM_BITS - 1);
    localparam logic [SEL_BITS-1:0] DAC_FIRST  = SEL_BITS'(1) << 4;

    // RESET SYNCHRONISER
    // Asserted at once, released on the second rising edge.
    logic rst_meta, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // SEQUENCER, SHARED BY ALL COLUMNS
    mode_t               mode;
    logic [3:0]          ph;         // phase of the current cycle, 0..9
    logic [3:0]          hold_cnt;   // cycles spent in HOLD
    logic [SEL_BITS-1:0] bitsel;     // one-hot: the bit under trial (trim or dac)

    // Phase and mode of the next cycle
    logic [3:0] ph_n;
    mode_t      mode_n;
    logic       hold_end, cal_end;
    assign hold_end = (mode == HOLD) && (hold_cnt == 4'(CAL_HOLD - 1));
    assign cal_end  = (mode == CAL) && (ph == 4'd9) && bitsel[0];
    always_comb begin
        ph_n   = (mode == HOLD || ph == 4'd9) ? 4'd0 : ph + 4'd1;
        mode_n = mode;
        if (hold_end) mode_n = CAL;
        if (cal_end)  mode_n = CONV;
    end

    // Every output is registered, because it drives an analog switch through a buffer and
    // must not glitch. The controls are decoded from the next phase so that they change at
    // the edge that starts their phase. cmp_en then settles while clk is high, and the
    // comparator's gate opens only in the low half that follows.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            mode     <= HOLD;
            ph       <= 4'd0;
            hold_cnt <= 4'd0;
            bitsel   <= TRIM_FIRST;
            col_rst  <= 1'b1;
            compute  <= 1'b0;
            cmp_en   <= 1'b0;
            valid    <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            mode  <= mode_n;
            ph    <= ph_n;
            valid <= 1'b0;

            col_rst <= (mode_n == HOLD) || (ph_n == 4'd1) || (ph_n == 4'd2);
            compute <= (mode_n == CONV) && (ph_n >= 4'd4);
            cmp_en  <= (mode_n == CONV) ? (ph_n >= 4'd5)
                     : (mode_n == CAL)  ? (ph_n >= 4'd5 && ph_n <= 4'd7)
                     : 1'b0;

            case (mode)
                HOLD: hold_cnt <= hold_cnt + 4'd1;

                CAL: begin
                    if (ph == 4'd9) begin
                        if (bitsel[0]) begin
                            bitsel   <= DAC_FIRST;
                            cal_done <= 1'b1;
                        end else begin
                            bitsel <= bitsel >> 1;
                        end
                    end
                end

                CONV: begin
                    if (ph >= 4'd5) begin
                        if (bitsel[0]) begin
                            valid  <= 1'b1;
                            bitsel <= DAC_FIRST;
                        end else begin
                            bitsel <= bitsel >> 1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // COLUMNS
    // Each column decides its own trim and DAC bit in the same frame, so the search takes the
    // same time for any number of columns.
    for (genvar c = 0; c < NCOL; c++) begin : g_col
        logic [4:0]           col_dac, col_code, dac_trial, decided;
        logic [TRIM_BITS-1:0] col_trim, trim_trial;
        logic [1:0]           votes;     // calibration: decisions at 1 in this frame
        logic                 keep_trim, col_over, col_fail;

        assign trim_trial = bitsel[TRIM_BITS-1:0];
        assign dac_trial  = bitsel[4:0];

        // Majority of three with the third decision, read at the edge ending c7. votes is
        // at most 2 here, so no adder is needed on cmp's path, which arrives late.
        assign keep_trim = votes[1] | (votes[0] & cmp[c]);

        // Register with the bit under trial decided by cmp
        assign decided = (col_dac & ~dac_trial) | (cmp[c] ? dac_trial : 5'd0);

        always_ff @(posedge clk or negedge rst_sync_n) begin
            if (!rst_sync_n) begin
                votes    <= 2'd0;
                col_dac  <= 5'd0;
                col_trim <= '0;
                col_code <= 5'd0;
                col_over <= 1'b0;
                col_fail <= 1'b0;
            end else begin
                case (mode)
                    HOLD: begin
                        if (hold_end)
                            col_trim <= TRIM_FIRST[TRIM_BITS-1:0];  // first trial bit, in c0
                    end

                    CAL: begin
                        // Decisions of c5, c6, c7 arrive at the edges ending them
                        if (ph == 4'd5 || ph == 4'd6) votes <= votes + {1'b0, cmp[c]};
                        if (ph == 4'd7) begin
                            votes <= 2'd0;
                            if (!keep_trim) col_trim <= col_trim & ~trim_trial;
                        end
                        if (ph == 4'd9) begin
                            if (bitsel[0])
                                col_fail <= (col_trim == '0) || (col_trim == '1);
                            else
                                col_trim <= col_trim | (trim_trial >> 1);  // next trial bit, in c0
                        end
                    end

                    CONV: begin
                        if (ph == 4'd4) begin
                            col_dac <= 5'b10000;                   // MSB trial in c5
                        end else if (ph >= 4'd5) begin
                            if (bitsel[0]) begin
                                col_code <= decided;
                                col_over <= decided >= 5'd18;
                                col_dac  <= 5'd0;                  // return, in c0
                            end else begin
                                col_dac <= decided | (dac_trial >> 1);
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end

        assign dac[5*c +: 5]                 = col_dac;
        assign trim[TRIM_BITS*c +: TRIM_BITS] = col_trim;
        assign code[5*c +: 5]                = col_code;
        assign over[c]                       = col_over;
        assign cal_fail[c]                   = col_fail;
    end

endmodule
