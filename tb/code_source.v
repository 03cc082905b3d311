// Code source of the whole-circuit testbenches, co-simulated in ngspice.
// It launches the next code of its sequence on every UPD rise, as the
// transmitter's modulator would. mode picks the sequence: 0 top, 1 octants, 2 dnl.
module code_source (
    input  wire [2:0] din,
    output reg  [8:0] dout
);

    wire       upd  = din[2];
    wire [1:0] mode = din[1:0];

    reg [5:0] step;

    function [8:0] sequence_code(input [1:0] which, input [5:0] index);
        case (which)
            // code 96 for two updates, then 352
            2'd0: sequence_code = (index < 6'd2) ? 9'd96 : 9'd352;
            // round the circle in steps of 32 and back to 0
            2'd1: sequence_code = (index < 6'd1) ? 9'd0
                                : (index < 6'd17) ? {index[3:0] - 4'd1, 5'd0}
                                : 9'd0;
            // unit steps over the octant boundary and the thermometer carry
            2'd2: sequence_code = (index < 6'd1) ? 9'd61
                                : (index < 6'd13) ? 9'd60 + {3'd0, index}
                                : 9'd72;
            default: sequence_code = 9'd0;
        endcase
    endfunction

    initial begin
        step = 6'd0;
        dout = 9'd0;
    end

    always @(posedge upd) begin
        dout <= sequence_code(mode, step);
        if (step != 6'd63)
            step <= step + 6'd1;
    end

endmodule
