// Wrapper for ngspice's d_cosim with Verilator: one input vector and one
// output vector, because the generated interface reorders named ports.
// din  = {cmp, rst_n, clk}
// dout = {cal_fail, cal_done, over, valid, code[4:0], cmp_en, trim[5:0],
//         dac[4:0], compute, col_rst}
module roamac_sar_cosim (
    input  wire [2:0]  din,
    output wire [22:0] dout
);
    roamac_sar #(.NCOL(1), .TRIM_BITS(6)) u_sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .col_rst  (dout[0]),
        .compute  (dout[1]),
        .dac      (dout[6:2]),
        .trim     (dout[12:7]),
        .cmp_en   (dout[13]),
        .code     (dout[18:14]),
        .valid    (dout[19]),
        .over     (dout[20]),
        .cal_done (dout[21]),
        .cal_fail (dout[22])
    );
endmodule
