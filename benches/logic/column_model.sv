// Behavioural model of the Roamac column at tt, for the SAR's Icarus testbenches.
`timescale 1ns/1ps

package roamac_column;

    // MODEL BENCH AT tt (model, extracted array and comparator, schematic blocks)
    parameter real CU    = 5.083e-15;      // one bitcell, one LSB, wiring included
    parameter real CM    = CU / 2.0;       // DAC and half-LSB units carry the same overhang
    parameter real CHALF = CM;             // half-LSB cap
    parameter real CTOT  = 287.83e-15;     // col with the comparator's input, switch and wire

    // CORNER tt
    parameter real VREF = 1.0;
    parameter real VCM  = 0.72;            // 0.6 VDD at 1.2 V
    parameter real LSB  = CU * VREF / CTOT;

    parameter real INJECTION = -0.400e-3;  // opening step of colsw on col
    parameter real TRIM_STEP = 2.266e-3;   // comparator trim step, larger of mid-code and mean

    // TRIM BANK
    parameter int  TRIM_BITS = 6;
    parameter int  TRIM_TOP  = 2 ** TRIM_BITS - 1;     // all-ones code
    parameter real TRIM_MID  = TRIM_TOP / 2.0;         // side A by code, side B by its complement

    // DAC bit k: 2, 4, 8, 16, 32 Cm
    function automatic real dac_cap(int k);
        return CM * real'(2 << k);
    endfunction

    // Offset seen by the comparator: it falls as the trim code rises
    function automatic real offset_at(real raw_offset, int trim_code);
        return raw_offset + (TRIM_MID - trim_code) * TRIM_STEP;
    endfunction

    // Trim search rule: the largest code whose offset, with colsw's opening step, is still
    // positive
    function automatic int trim_expected(real raw_offset);
        for (int k = TRIM_TOP; k > 0; k--)
            if (INJECTION + offset_at(raw_offset, k) > 0.0) return k;
        return 0;
    endfunction

    // Binary search on col(count) = VCM + (count + 1/2) Cu VREF / Ctot + injection, against
    // the offset left by the trim code
    function automatic int code_expected(real count, real raw_offset, int trim_code);
        real residual;
        residual = INJECTION + offset_at(raw_offset, trim_code);
        for (int d = 31; d > 0; d--)
            if ((count * CU + CHALF - d * CU) * VREF / CTOT + residual > 0.0) return d;
        return 0;
    endfunction

endpackage


module roamac_column_model
    import roamac_column::*;
#(
    parameter int NCOL = 1
) (
    input  logic                      clk,
    input  logic                      col_rst,
    input  logic                      compute,
    input  logic                      cmp_en,
    input  logic [5*NCOL-1:0]         dac,
    input  logic [TRIM_BITS*NCOL-1:0] trim,
    output logic [NCOL-1:0]           cmp
);

    real  col         [NCOL];
    real  count       [NCOL];   // matching rows, changed by the testbench in c0..c3 only
    real  raw_offset  [NCOL];   // comparator offset with the trim banks balanced
    int   flip_slot   [NCOL];   // firing after colsw opens whose decision is inverted, 0: none
    real  charge      [NCOL];   // bottom-plate charge moved onto col, per volt of VREF
    real  charge_open [NCOL];   // the same when colsw last opened
    int   firings     [NCOL];
    logic col_rst_was;

    initial begin
        cmp         = 'x;       // latch state before the first firing
        col_rst_was = 1'b1;
        for (int c = 0; c < NCOL; c++) begin
            col[c]         = VCM;
            count[c]       = 0.0;
            raw_offset[c]  = 0.0;
            flip_slot[c]   = 0;
            charge[c]      = 0.0;
            charge_open[c] = 0.0;
            firings[c]     = 0;
        end
    end

    task automatic set_column(int c, real new_count, real new_offset, int new_flip);
        count[c]      = new_count;
        raw_offset[c] = new_offset;
        flip_slot[c]  = new_flip;
        update();
    endtask

    task automatic set_flip(int c, int new_flip);
        flip_slot[c] = new_flip;
    endtask

    task automatic set_count(int c, real new_count);
        count[c] = new_count;
        update();
    endtask

    // COLUMN NODE
    // Charge is conserved from the moment colsw opens. The plates' state at the opening is the
    // one held at the last event with colsw closed, so a plate that moves in the same instant
    // as the switch opens shifts col.
    task automatic update();
        for (int c = 0; c < NCOL; c++) begin
            charge[c] = compute ? count[c] * CU + CHALF : 0.0;
            for (int k = 0; k < 5; k++)
                if (dac[5*c + k]) charge[c] -= dac_cap(k);
            if (col_rst) begin
                col[c]         = VCM;
                charge_open[c] = charge[c];
            end else begin
                col[c] = VCM + INJECTION + (charge[c] - charge_open[c]) * VREF / CTOT;
            end
            if (col_rst_was === 1'b1 && col_rst === 1'b0) firings[c] = 0;
        end
        col_rst_was = col_rst;
    endtask

    always @(col_rst, compute, dac) update();

    // COMPARATOR
    // A latch: it decides at a falling clk edge with cmp_en high and holds otherwise.
    // Icarus reads an indexed part-select inside $isunknown as unknown, so the column's
    // inputs are copied first.
    logic [TRIM_BITS+6:0] inputs;

    always @(negedge clk) begin
        for (int c = 0; c < NCOL; c++) begin
            inputs = {col_rst, compute, dac[5*c +: 5], trim[TRIM_BITS*c +: TRIM_BITS]};
            if (cmp_en === 1'b1) begin
                if ($isunknown(inputs)) begin
                    cmp[c] = 1'bx;
                end else begin
                    firings[c]++;
                    cmp[c] = (col[c] - VCM
                              + offset_at(raw_offset[c], int'(inputs[TRIM_BITS-1:0])) > 0.0);
                    if (firings[c] == flip_slot[c]) cmp[c] = !cmp[c];
                end
            end else if (cmp_en !== 1'b0) begin
                cmp[c] = 1'bx;
            end
        end
    end

endmodule
