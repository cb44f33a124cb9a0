// Controller reset test
`timescale 1ns / 1ps

module reset_tb;
    import converter_equations::*;

    localparam real PERIOD = 1e9 / CLOCK_FREQUENCY;

    // One controller for each assertion point, every half clock over two and
    // a half ladder cycles of sixteen clocks
    localparam int POINTS = 80;

    // Offsets of the assertion within its half clock, one a round: just
    // after the edge, inside the dead time, between the two taps, mid-phase
    localparam int ROUNDS = 4;

    // Read the outputs this long after one clock, past the flip-flop delay
    // of the gate netlist
    localparam real SETTLE = 3.0;

    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic clk_dead, clk_order;
    logic above = 1'b0;
    logic [3:0] code = 4'b0000;
    logic [POINTS-1:0] rst_n = '1;

    always #(PERIOD / 2.0) clk = ~clk;

    clock_delay_model delay (.clk(clk), .clk_dead(clk_dead), .clk_order(clk_order));

    // Controllers
    // Each one asserts its reset at its own time after the bench arms them,
    // and reads its outputs one clock later.
    logic [11:1] sw [POINTS];
    logic [POINTS-1:0] sel_vin, sel_vout, gate_ladder, clk_range;
    logic [3:0] tap_rising [POINTS];
    realtime assert_time [POINTS];
    event arm;
    int done = 0;

    for (genvar point = 0; point < POINTS; point++) begin : unit
        controller dut (
            .clk(clk), .clk_dead(clk_dead), .clk_order(clk_order), .rst_n(rst_n[point]),
            .above(above), .code(code), .sw(sw[point]), .sel_vin(sel_vin[point]),
            .sel_vout(sel_vout[point]), .gate_ladder(gate_ladder[point]),
            .clk_range(clk_range[point]), .tap_rising(tap_rising[point])
        );

        always @(arm) begin
            #(assert_time[point] - $realtime);
            rst_n[point] = 1'b0;
            #(PERIOD + SETTLE);
            check_point(point);
            done++;
        end
    end

    // Comparator and detector inputs
    // Above follows a pseudo-random sequence that changes at every falling
    // clock, and the code steps through thermometer codes and others every
    // third clock, each round from its own seed.
    logic [15:0] lfsr;
    int code_step = 0;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        above <= lfsr[0];
    end

    always @(posedge clk) begin
        code_step++;
        if (code_step % 3 == 0)
            case ((code_step / 3 + lfsr[3:1]) % 8)
                0: code <= 4'b0000;
                1: code <= 4'b0001;
                2: code <= 4'b0011;
                3: code <= 4'b0111;
                4: code <= 4'b1111;
                5: code <= 4'b0101;
                6: code <= 4'b1000;
                default: code <= 4'b0010;
            endcase
    end

    // Count the output bits that are not 0 or 1
    int unknowns = 0;
    int checked = 0;
    int shown = 0;

    string stage;

    task automatic check_point(input int point);
        logic [18:0] outputs;
        int found;
        outputs = {sw[point], sel_vin[point], sel_vout[point], gate_ladder[point],
                   clk_range[point], tap_rising[point]};
        checked++;
        found = 0;
        for (int bit_index = 0; bit_index < 19; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
        if (found > 0 && shown < SHOWN) begin
            shown++;
            $display("  UNKNOWN at %0.3f ns, controller %0d, %s: sw %b sel_vin %b sel_vout %b gate_ladder %b clk_range %b tap_rising %b",
                     $realtime, point, stage, sw[point], sel_vin[point], sel_vout[point],
                     gate_ladder[point], clk_range[point], tap_rising[point]);
        end
        unknowns += found;
    endtask

    function automatic real offset(input int round);
        case (round)
            0:       return 1.0;
            1:       return DEAD_NS / 2.0;
            2:       return DEAD_NS + ORDER_NS / 2.0;
            default: return PERIOD / 4.0;
        endcase
    endfunction

    // Arm every controller and wait until each has been read
    task automatic run_points();
        done = 0;
        -> arm;
        wait (done == POINTS);
    endtask

    // Release every reset a quarter clock after a rising edge
    task automatic release_all();
        @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = '1;
    endtask

    initial begin
        realtime start;
        int round_unknowns;
        $display("reset test: %0d controllers, clock %.0f ns, dead time %.1f ns, ordering step %.1f ns",
                 POINTS, PERIOD, DEAD_NS, ORDER_NS);

        // Assert from power-up, every register unknown
        // The controllers run from zero to seven half clocks first, at each
        // of the four offsets.
        lfsr = 16'hace1;
        stage = "from power-up";
        for (int point = 0; point < POINTS; point++)
            assert_time[point] = PERIOD + (point % 8) * PERIOD / 2.0 + offset(point / 8 % ROUNDS);
        run_points();
        $display("from power-up: %0d outputs unknown", unknowns);

        // Assert at every half clock after a release, one offset a round
        for (int round = 0; round < ROUNDS; round++) begin
            round_unknowns = unknowns;
            lfsr = 16'h1234 + 16'h2f1b * round;
            release_all();
            start = $realtime - PERIOD / 4.0 + PERIOD;
            stage = $sformatf("round %0d", round);
            for (int point = 0; point < POINTS; point++)
                assert_time[point] = start + point * PERIOD / 2.0 + offset(round);
            run_points();
            $display("round %0d, %.1f ns into the half clock: %0d outputs unknown", round,
                     offset(round), unknowns - round_unknowns);
        end

        $display("%0d controllers read, 19 outputs each", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
