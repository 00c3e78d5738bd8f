// Scalar-port wrapper of the synthesised achrun_ctrl for ngspice's d_cosim, which takes the
// inputs and then the outputs in port order, one bit each. d_cosim's outputs are 0 at the
// operating point, before the netlist first runs, so track, rd_en_b and holder_en, which reset
// to 1, leave here inverted and pass an inverter at the pin.
`timescale 1ps/1ps

module achrun_ctrl_cosim (
    input  clk,
    input  rst_n,
    input  trig,
    input  cmp,
    output track_inv,
    output track_b,
    output rd_en,
    output rd_en_b_inv,
    output code0,
    output code1,
    output code2,
    output code3,
    output code4,
    output code5,
    output code6,
    output code7,
    output ovf,
    output done,
    output holder_en_inv
);

    wire track, rd_en_b, holder_en;

    assign track_inv = ~track;
    assign rd_en_b_inv = ~rd_en_b;
    assign holder_en_inv = ~holder_en;

    achrun_ctrl netlist (
        .clk(clk),
        .rst_n(rst_n),
        .trig(trig),
        .cmp(cmp),
        .track(track),
        .track_b(track_b),
        .rd_en(rd_en),
        .rd_en_b(rd_en_b),
        .code({code7, code6, code5, code4, code3, code2, code1, code0}),
        .ovf(ovf),
        .done(done),
        .holder_en(holder_en)
    );

endmodule
