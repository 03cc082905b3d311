// d_cosim wrapper: ngspice vlnggen reorders ports, so one input and one output vector
module phase_ctrl_cosim (
    input  wire [10:0] din,
    output wire [27:0] dout
);

    phase_ctrl control (
        .clk   (din[10]),
        .rst_n (din[9]),
        .code  (din[8:0]),
        .upd   (dout[27]),
        .steer (dout[26:16]),
        .sel_b (dout[15:8]),
        .sel_a (dout[7:0])
    );

endmodule
