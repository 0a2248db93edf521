// roamac_sar: the one successive-approximation register of the Roamac column.
//
// One job, the binary search, with the phase counter that sequences it
// (architecture, "Conversion" and "Calibration"). Clock: 200 MHz from outside,
// ten cycles (phases c0..c9) a frame, one code a frame.
//
// Conversion frame (mode CONV):
//   c0      return: compute = 0, dac = 0 (bottom plates to their reset state),
//           colsw open; the last decision of the previous frame is taken here,
//           code is registered and valid is high for this one cycle.
//   c1..c2  col_rst = 1 (colsw removes the residue).
//   c3      colsw open, a full cycle before any bottom plate moves.
//   c4      compute = 1 (the column computes).
//   c5..c9  SAR trials, MSB first: trial bit k is set at the edge that starts
//           its phase, the comparator fires in that phase's low half
//           (cmp_en = 1), and the bit is kept at the next edge if cmp = 1
//           (col above VCM).
// Calibration (mode CAL) after the hold (mode HOLD, col_rst held 1 for
// CAL_HOLD cycles): five frames of the same shape, one trim bit each, MSB
// first, with the bottom plates in reset (compute and dac stay 0), colsw
// closed c1..c2 and open from c3, the comparator fired in c5, c6 and c7 and
// the majority of those three decisions kept: keep the trial bit if cmp = 1.
// The search ends at the largest code whose offset is still positive; a
// search that ends at 0 or 31 raises cal_fail.
//
// All outputs are registered: they drive analog switches through buffers and
// must not glitch. rst_n is asynchronous; it passes a two-flop synchroniser
// (asserted at once, released on the second rising edge).
//
// Timing contract for the column: cmp is sampled at rising edges only; cmp_en
// changes just after a rising edge (clock high), so the comparator's gate
// NOR2(clk, !cmp_en) opens only in the low half that follows. The input word
// of the row drivers (in[15:0], outside this module) must be stable from 1 ns
// before the rising edge that starts c4 until the rising edge that starts the
// next c0: the row drivers are in AND compute, with no register. valid (high
// in c0) tells the user to present the next word, in c0..c3.
//
// Timing rules for the flow (its SDC), from the comparator's half cycle: the
// comparator fires when clk falls, 2.5 ns after the edge that launches dac;
// the DAC buffer (0.15 ns), driver (0.1 ns) and settling to 1/8 LSB (1.0 ns)
// leave 1.25 ns, so dac[4:0] must leave this module within 1.25 ns of the
// clock edge at the clock pin, clock tree included (a max output delay
// against the falling edge, not the next rising one). cmp_en must settle
// before clk falls, and trim, compute and col_rst within the same 1.25 ns.
// cmp arrives T/2 + 1.6 ns after the rising edge (input delay). Every output
// is constrained; an unconstrained output fails the flow.

module roamac_sar #(
    parameter int CAL_HOLD = 8          // cycles colsw stays closed after reset
) (
    input  logic       clk,
    input  logic       rst_n,           // asynchronous, active low
    input  logic       cmp,             // 1: col above VCM (plus offset)
    output logic       col_rst,         // 1: colsw closed
    output logic       compute,         // 1: bitcells and the half-LSB cap compute
    output logic [4:0] dac,             // 1: that DAC bit's bottom plate to VSS
    output logic [4:0] trim,            // comparator trim code
    output logic       cmp_en,          // 1: comparator fires in this cycle's low half
    output logic [4:0] code,            // last result
    output logic       valid,           // 1 for the cycle (c0) in which code is new
    output logic       over,            // code >= 18: out of the count's range
    output logic       cal_done,        // trim search finished
    output logic       cal_fail         // trim search ended at 0 or 31
);

    typedef enum logic [1:0] {HOLD, CAL, CONV} mode_t;

    // Reset synchroniser.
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

    mode_t      mode;
    logic [3:0] ph;            // phase of the current cycle, 0..9
    logic [3:0] hold_cnt;      // cycles spent in HOLD
    logic [4:0] bitsel;        // one-hot: the bit under trial (trim or dac)
    logic [1:0] votes;         // calibration: decisions at 1 in this frame

    // Phase that the next cycle will have, and the mode it runs in.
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

    // Majority of three with the third decision, read at the edge ending c7.
    logic keep_trim;
    assign keep_trim = (votes + {1'b0, cmp}) >= 2'd2;

    // Conversion: the register with the bit under trial decided by cmp.
    logic [4:0] decided;
    assign decided = (dac & ~bitsel) | (cmp ? bitsel : 5'd0);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            mode     <= HOLD;
            ph       <= 4'd0;
            hold_cnt <= 4'd0;
            bitsel   <= 5'b10000;
            votes    <= 2'd0;
            col_rst  <= 1'b1;
            compute  <= 1'b0;
            dac      <= 5'd0;
            trim     <= 5'd0;
            cmp_en   <= 1'b0;
            code     <= 5'd0;
            valid    <= 1'b0;
            over     <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            mode  <= mode_n;
            ph    <= ph_n;
            valid <= 1'b0;

            // Switch and clock-gate controls for the phase about to start.
            col_rst <= (mode_n == HOLD) || (ph_n == 4'd1) || (ph_n == 4'd2);
            compute <= (mode_n == CONV) && (ph_n >= 4'd4);
            cmp_en  <= (mode_n == CONV) ? (ph_n >= 4'd5)
                     : (mode_n == CAL)  ? (ph_n >= 4'd5 && ph_n <= 4'd7)
                     : 1'b0;

            case (mode)
                HOLD: begin
                    hold_cnt <= hold_cnt + 4'd1;
                    if (hold_end)
                        trim <= 5'b10000;              // first trial bit, in c0
                end

                CAL: begin
                    // Decisions of c5, c6, c7 arrive at the edges ending them.
                    if (ph == 4'd5 || ph == 4'd6) votes <= votes + {1'b0, cmp};
                    if (ph == 4'd7) begin
                        votes <= 2'd0;
                        if (!keep_trim) trim <= trim & ~bitsel;
                    end
                    if (ph == 4'd9) begin
                        if (bitsel[0]) begin
                            bitsel   <= 5'b10000;
                            cal_done <= 1'b1;
                            cal_fail <= (trim == 5'd0) || (trim == 5'd31);
                        end else begin
                            bitsel <= bitsel >> 1;
                            trim   <= trim | (bitsel >> 1);  // next trial bit, in c0
                        end
                    end
                end

                CONV: begin
                    if (ph == 4'd4) begin
                        dac <= 5'b10000;                   // MSB trial in c5
                    end else if (ph >= 4'd5) begin
                        // Decision on the bit under trial; set the next one.
                        if (bitsel[0]) begin
                            code   <= decided;
                            over   <= decided >= 5'd18;
                            valid  <= 1'b1;
                            dac    <= 5'd0;                // return, in c0
                            bitsel <= 5'b10000;
                        end else begin
                            dac    <= decided | (bitsel >> 1);
                            bitsel <= bitsel >> 1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
