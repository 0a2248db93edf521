// Wrapper for ngspice's d_cosim with Verilator: one input vector and one
// output vector, because the generated interface reorders named ports.
// din  = {cmp, rst_n, clk}
// dout = {cal_fail, cal_done, over, valid, code[4:0], cmp_en, trim[4:0],
//         dac[4:0], compute, col_rst}
module roamac_sar_cosim (
    input  wire [2:0]  din,
    output wire [21:0] dout
);
    roamac_sar u_sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .col_rst  (dout[0]),
        .compute  (dout[1]),
        .dac      (dout[6:2]),
        .trim     (dout[11:7]),
        .cmp_en   (dout[12]),
        .code     (dout[17:13]),
        .valid    (dout[18]),
        .over     (dout[19]),
        .cal_done (dout[20]),
        .cal_fail (dout[21])
    );
endmodule
