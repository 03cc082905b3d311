// Self-checking bench of phase_ctrl against a phase-arithmetic reference.
// Every code is visited from every octant boundary, then random and boundary
// sequences follow. Each update is checked for the phase it blends, the
// make-up of the steering groups, and the moment the switches move.
`timescale 1ps/1ps

module phase_ctrl_tb;

    localparam int PERIOD_PS = 2304;
    localparam int RANDOM_UPDATES = 2048;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [8:0]  code = 9'd0;
    logic        upd;
    logic [7:0]  sel_a;
    logic [7:0]  sel_b;
    logic [10:0] steer;

    int failures = 0;
    int vectors = 0;
    int seed = 20261219;

    phase_ctrl dut (.*);

    always #(PERIOD_PS / 2) clk = ~clk;

    // reference: units of 1/64 of an octant, blended from the two selected phases
    function automatic int weight(input logic [10:0] bits);
        int sum = 0;
        for (int group = 0; group < 11; group++)
            if (bits[group])
                sum += (group < 3) ? (1 << group) : (group < 10) ? 8 : 1;
        return sum;
    endfunction

    function automatic int index_of(input logic [7:0] onehot);
        int found = -1;
        for (int i = 0; i < 8; i++)
            if (onehot[i])
                found = (found < 0) ? i : 99;
        return found;
    endfunction

    task automatic check_state(input logic [8:0] expected_code);
        int a_input, b_input, units_b, octant, fraction;
        int phase_a, phase_b, span, blended, wanted;
        logic odd;

        octant   = expected_code[8:6];
        fraction = expected_code[5:0];
        odd      = expected_code[6];
        a_input  = index_of(sel_a);
        b_input  = index_of(sel_b);
        units_b  = weight(steer);

        // one select each, A on even and B on odd phases
        if (a_input < 0 || a_input > 7 || b_input < 0 || b_input > 7
                || a_input % 2 != 0 || b_input % 2 != 1) begin
            failures++;
            $display("FAIL code %0d: selects %b %b", expected_code, sel_a, sel_b);
            return;
        end

        // blended phase in 1/64 octant steps, modulo the 512-step circle
        phase_a = 64 * a_input;
        phase_b = 64 * b_input;
        span    = (phase_b - phase_a + 512) % 512;
        if (span > 256)
            span = span - 512;
        if (span != 64 && span != -64) begin
            failures++;
            $display("FAIL code %0d: inputs %0d and %0d are not adjacent", expected_code, a_input, b_input);
            return;
        end
        blended = (phase_a * 64 + span * units_b + 512 * 64) % (512 * 64);
        wanted  = 64 * expected_code;
        if (blended != wanted) begin
            failures++;
            $display("FAIL code %0d: blends %0d/64 steps, wants %0d", expected_code, blended, wanted);
        end

        // thermometer groups fill in order, counted from the side the octant starts on
        for (int group = 4; group < 10; group++)
            if ((steer[group] ^ odd) && !(steer[group - 1] ^ odd)) begin
                failures++;
                $display("FAIL code %0d: thermometer %b", expected_code, steer[9:3]);
                break;
            end
        if (steer[10] != odd) begin
            failures++;
            $display("FAIL code %0d: extra unit on the wrong rail", expected_code);
        end
        if ((steer[2:0] ^ {3{odd}}) != fraction[2:0]) begin
            failures++;
            $display("FAIL code %0d: binary groups %b", expected_code, steer[2:0]);
        end
        vectors++;
    endtask

    // one update: launch on UPD, check that nothing moves before the update edge
    logic [8:0] applied;
    logic [26:0] held;

    task automatic update(input logic [8:0] next_code);
        @(posedge upd);
        #(PERIOD_PS / 4) code = next_code;
        held = {sel_a, sel_b, steer};
        repeat (2) begin
            @(posedge clk);
            #1;
            if ({sel_a, sel_b, steer} !== held) begin
                failures++;
                $display("FAIL code %0d: switches moved before the update edge", next_code);
            end
        end
        @(posedge clk);
        #1;
        applied = next_code;
        check_state(applied);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #(PERIOD_PS / 4);
        if ({sel_a, sel_b, steer} !== {8'b1, 8'b10, 11'b0}) begin
            failures++;
            $display("FAIL reset state %b %b %b", sel_a, sel_b, steer);
        end
        rst_n = 1'b1;

        // every code, in order and back
        for (int value = 0; value < 512; value++)
            update(value[8:0]);
        for (int value = 511; value >= 0; value--)
            update(value[8:0]);

        // octant boundaries, carries and half-circle steps
        for (int octant = 0; octant < 8; octant++) begin
            update(9'(64 * octant + 63));
            update(9'(64 * octant + 64));
            update(9'(64 * octant + 7));
            update(9'(64 * octant + 8));
            update(9'(64 * octant + 256));
        end

        // random
        for (int i = 0; i < RANDOM_UPDATES; i++)
            update(9'($urandom(seed)));

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $finish;
    end

    // selects stay one-hot between updates
    always @(negedge clk)
        if (rst_n && ($countones(sel_a) != 1 || $countones(sel_b) != 1)) begin
            failures++;
            $display("FAIL selects not one-hot at %0t", $time);
        end

endmodule
