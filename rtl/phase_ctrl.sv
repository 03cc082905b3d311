// Code register, octant decoder and retiming register of ratiophase.
// Everything runs on CLK434. A divide-by-4 count makes the 108.5 MHz UPD clock for
// the code source, samples CODE two cycles after UPD rises, and one cycle later loads
// every decoded bit into the retiming register at once, so all switches move together.
// The decoder uses reflected octant coding: multiplexer A stays on even phases and B on
// odd ones, and in odd octants the units return from B to A.

module phase_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [8:0]  code,
    output logic        upd,
    output logic [7:0]  sel_a,
    output logic [7:0]  sel_b,
    output logic [10:0] steer
);

    typedef struct packed {
        logic [7:0]  sel_a;
        logic [7:0]  sel_b;
        logic [10:0] steer;
    } switches_t;

    function automatic switches_t decode(input logic [8:0] value);
        logic [2:0]  octant;
        logic [5:0]  fraction;
        logic        odd;
        logic [2:0]  input_a;
        logic [2:0]  input_b;
        logic [6:0]  thermometer;
        switches_t   result;

        octant   = value[8:6];
        fraction = value[5:0];
        odd      = octant[0];

        // multiplexer inputs
        input_a = octant + {2'b00, odd};
        input_b = {octant[2:1], 1'b1};
        result.sel_a = 8'b1 << input_a;
        result.sel_b = 8'b1 << input_b;

        // steering groups, 1 on rail B
        for (int group = 0; group < 7; group++)
            thermometer[group] = (32'(fraction[5:3]) > group);
        result.steer = {odd, thermometer, fraction[2:0]} ^ {1'b0, {10{odd}}};

        return result;
    endfunction

    logic [1:0] count;
    logic [8:0] code_q;
    switches_t  switches_q;

    // update counter and code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= 2'd0;
            upd    <= 1'b1;
            code_q <= 9'd0;
        end else begin
            count <= count + 2'd1;
            upd   <= (count == 2'd3) || (count == 2'd0);
            if (count == 2'd1)
                code_q <= code;
        end
    end

    // retiming register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            switches_q <= decode(9'd0);
        else if (count == 2'd2)
            switches_q <= decode(code_q);
    end

    assign sel_a = switches_q.sel_a;
    assign sel_b = switches_q.sel_b;
    assign steer = switches_q.steer;

endmodule
