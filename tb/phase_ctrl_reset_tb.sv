// Reset test: every output must be known while RSTN is low, before any clock edge
// and with the clock running, and the reset state must be that of code 0.
`timescale 1ps/1ps

module phase_ctrl_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [8:0]  code = 9'bx;
    logic        upd;
    logic [7:0]  sel_a;
    logic [7:0]  sel_b;
    logic [10:0] steer;

    int unknowns = 0;

    phase_ctrl dut (.*);

    task automatic count_unknowns();
        logic [27:0] outputs;
        outputs = {upd, sel_a, sel_b, steer};
        for (int i = 0; i < 28; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    initial begin
        // reset without a clock
        #1000 rst_n = 1'b0;
        #1000 count_unknowns();

        // reset held with the clock running and the code unknown
        repeat (6) begin
            #1152 clk = 1'b1;
            #1152 clk = 1'b0;
            count_unknowns();
        end

        if ({sel_a, sel_b, steer} !== {8'b1, 8'b10, 11'b0}) begin
            $display("FAIL reset state %b %b %b", sel_a, sel_b, steer);
            unknowns++;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
