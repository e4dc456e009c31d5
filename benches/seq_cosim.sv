// seq_cosim: seq.sv as ngspice's d_cosim (Icarus) sees it, one input and one output vector.
// d_cosim maps the first node of each bracketed list to bit 0 of a [0:N] vector.
`timescale 1ns / 1ps
module seq_cosim (
    input  logic [0:3] din,   // CLK RST_N EN VDD_OK
    output logic [0:2] dout   // BIAS_EN CLAMP READY
);
    seq u_seq (
        .clk(din[0]), .rst_n(din[1]), .en(din[2]), .vdd_ok(din[3]),
        .bias_en(dout[0]), .clamp(dout[1]), .ready(dout[2])
    );
endmodule
