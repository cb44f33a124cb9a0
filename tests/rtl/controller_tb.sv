// Controller testbench

`timescale 1ns / 1ps

module controller_tb;

    localparam real PERIOD = 500.0;
    localparam real DEAD   = 30.0;
    localparam real ORDER  = 35.0;

    // Name the switch rules
    localparam logic [2:0] NONE = 3'd0, A_E = 3'd1, A_L = 3'd2, B_E = 3'd3, B_L = 3'd4, BOTH = 3'd5;

    // Name the phases of a cycle
    localparam int STOPPED = 0, GAP = 1, A_EARLY = 2, A_FULL = 3, B_EARLY = 4, B_FULL = 5;

    logic        clk = 1'b0;
    logic        clk_dead = 1'b0;
    logic        clk_order = 1'b0;
    logic        rst_n;
    logic        above = 1'b0;
    logic [3:0]  code = 4'b0000;
    logic [11:1] sw;
    logic        sel_vin, sel_vout, gate_ladder, clk_range;
    logic [3:0]  tap_rising;

    controller dut (.*);

    // Generate the clock and its delayed copies
    always #(PERIOD / 2) clk = ~clk;
    always @(clk) clk_dead <= #(DEAD) clk;
    always @(clk) clk_order <= #(ORDER) clk;

    // Hold each range decision until the next strobe
    logic [3:0] detector_code = 4'b1111;
    always @(posedge clk_range) code <= #5 detector_code;

    int passed = 0;
    int failed = 0;

    // Keep the reference model state
    bit model_run = 0;
    bit model_valid = 0;
    bit model_transfer = 0;
    bit model_stopping = 0;
    int model_count = 0;
    int model_ratio = 0;
    int steps = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            if (failed <= 20) $display("  FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Look up a switch rule, one ratio per field from 2/3 (bits 2:0) to 3
    function automatic logic [2:0] rule(input int ratio, input int index);
        logic [14:0] row;
        case (index)
            1:  row = {A_E,  A_E,  A_E,  A_E,  A_E};
            2:  row = {A_E,  A_E,  NONE, A_E,  A_E};
            3:  row = {NONE, NONE, NONE, NONE, A_E};
            4:  row = {NONE, NONE, NONE, NONE, A_E};
            5:  row = {B_L,  B_L,  B_L,  B_E,  B_L};
            6:  row = {B_L,  NONE, A_E,  NONE, B_L};
            7:  row = {A_E,  A_E,  A_L,  BOTH, B_E};
            8:  row = {NONE, B_L,  B_L,  B_E,  NONE};
            9:  row = {A_E,  A_E,  NONE, BOTH, NONE};
            10: row = {NONE, B_E,  B_E,  NONE, NONE};
            11: row = {B_E,  B_E,  B_E,  NONE, NONE};
            default: row = '0;
        endcase
        return row[3 * ratio +: 3];
    endfunction

    // Close a switch of both phases outside the dead times
    function automatic bit closed(input logic [2:0] how, input int phase);
        case (how)
            BOTH:    return phase != STOPPED && phase != GAP;
            A_E:     return phase == A_EARLY || phase == A_FULL;
            A_L:     return phase == A_FULL;
            B_E:     return phase == B_EARLY || phase == B_FULL;
            B_L:     return phase == B_FULL;
            default: return 1'b0;
        endcase
    endfunction

    function automatic logic [11:1] expected_switches(input int ratio, input int phase);
        logic [11:1] value;
        for (int index = 1; index <= 11; index++)
            value[index] = closed(rule(ratio, index), phase);
        return value;
    endfunction

    function automatic int ratio_of(input logic [3:0] code_in);
        case (code_in)
            4'b1111: return 0;
            4'b0111: return 1;
            4'b0011: return 2;
            4'b0001: return 3;
            4'b0000: return 4;
            default: return 0;
        endcase
    endfunction

    function automatic logic [3:0] taps_of(input int ratio);
        return {ratio >= 1, ratio >= 2, ratio >= 3, ratio >= 4};
    endfunction

    function automatic int ratio_from_taps();
        return tap_rising[3] + tap_rising[2] + tap_rising[1] + tap_rising[0];
    endfunction

    // Clear the reference model
    task automatic model_reset();
        model_run = 0;
        model_valid = 0;
        model_transfer = 0;
        model_stopping = 0;
        model_count = 0;
        model_ratio = 0;
    endtask

    // Advance the reference model at a rising clock
    task automatic model_edge();
        int target;
        target = model_valid ? ratio_of(code) : 0;
        if (model_transfer) begin
            if (target > model_ratio) begin model_ratio++; steps++; end
            else if (target < model_ratio) begin model_ratio--; steps++; end
        end
        if (model_run) begin
            if (model_count == 2) model_valid = 1;
            model_count = (model_count + 1) % 16;
        end
        model_run = rst_n;
    endtask

    // Compare the switches and vmax legs with a phase
    task automatic expect_phase(input int phase, input bit in_gap, input string where);
        string detail;
        logic [11:1] want;
        want = expected_switches(model_ratio, phase);
        $sformat(detail, "%s ratio %0d phase %0d switches %b, expected %b", where, model_ratio,
                 phase, sw, want);
        check(sw === want, detail);
        if (phase == STOPPED)
            check(sel_vin === 1'b1 && sel_vout === 1'b0, {where, " vmax legs while stopped"});
        else if (in_gap)
            check(sel_vin === 1'b0 && sel_vout === 1'b0, {where, " vmax legs open in the gap"});
        else
            check(sel_vin === (model_ratio <= 1) && sel_vout === (model_ratio >= 2),
                  {where, " vmax leg for the ratio"});
    endtask

    // Wait until an offset after the last rising clock
    realtime edge_time;

    task automatic at(input real offset);
        #(edge_time + offset - $realtime);
    endtask

    // Check one clock cycle against the model, with above for this cycle
    task automatic cycle(input bit above_next);
        bit last_transfer;
        string detail;
        @(posedge clk);
        edge_time = $realtime;
        last_transfer = model_transfer;
        model_edge();

        at(1);
        $sformat(detail, "count %0d gate_ladder %b clk_range %b", model_count, gate_ladder,
                 clk_range);
        check(gate_ladder === (model_count <= 2) && clk_range === 1'b0, detail);
        $sformat(detail, "ratio %0d taps %b", model_ratio, tap_rising);
        check(tap_rising === taps_of(model_ratio), detail);
        if (!model_run) expect_phase(STOPPED, 0, "after clk");
        else expect_phase(last_transfer ? GAP : A_FULL, 1, "after clk");

        at(DEAD + 2);
        if (model_run) expect_phase(last_transfer ? A_EARLY : A_FULL, 0, "after clk_dead");
        at(ORDER + 5);
        if (model_run) expect_phase(A_FULL, 0, "after clk_order");

        // Present above only around the falling clock
        // Above holds the opposite value everywhere else in the cycle, so a
        // sample taken at the rising clock or at clk_order shows as a wrong
        // phase B.
        at(PERIOD / 2 - 10);
        above = above_next;
        at(PERIOD / 2 - 1);
        $sformat(detail, "count %0d clk_range %b before clk falls", model_count, clk_range);
        check(clk_range === 1'b0, detail);
        model_transfer = model_run && !above;
        model_stopping = last_transfer && !model_transfer;
        at(PERIOD / 2 + 0.5);
        above = !above_next;
        model_stopping = 0;

        // Expect the strobe for the rest of count 2, after any ratio step
        at(PERIOD / 2 + 1);
        $sformat(detail, "count %0d gate_ladder %b clk_range %b after clk falls", model_count,
                 gate_ladder, clk_range);
        check(gate_ladder === (model_count <= 2) && clk_range === (model_count == 2), detail);
        if (model_run) expect_phase(model_transfer ? GAP : A_FULL, 0, "after clk falls");
        at(PERIOD / 2 + DEAD + 2);
        if (model_run) expect_phase(model_transfer ? B_EARLY : A_FULL, 0, "after clk_dead falls");
        at(PERIOD / 2 + ORDER + 5);
        if (model_run) expect_phase(model_transfer ? B_FULL : A_FULL, 0, "after clk_order falls");
        at(PERIOD - 1);
        $sformat(detail, "count %0d gate_ladder %b clk_range %b before clk rises", model_count,
                 gate_ladder, clk_range);
        check(gate_ladder === (model_count <= 2) && clk_range === (model_count == 2), detail);
    endtask

    task automatic cycles(input int count, input bit above_next);
        repeat (count) cycle(above_next);
    endtask

    // Run until the ratio settles or a limit passes
    task automatic settle(input int limit);
        int quiet;
        quiet = 0;
        for (int index = 0; index < limit && quiet < 20; index++) begin
            int start;
            start = model_ratio;
            cycle(0);
            quiet = model_ratio == start ? quiet + 1 : 0;
        end
    endtask

    // Look for a closed phase B switch
    function automatic bit phase_b_open();
        logic [2:0] how;
        for (int index = 1; index <= 11; index++) begin
            how = rule(ratio_from_taps(), index);
            if (sw[index] && (how == B_E || how == B_L)) return 0;
        end
        return 1;
    endfunction

    // Flag any overlap of phase A and phase B, or of the vmax legs
    bit b_seen = 0;
    always @(sw or tap_rising) begin
        #0.1;
        begin
            bit a_closed, b_closed;
            logic [2:0] how;
            a_closed = 0;
            b_closed = 0;
            for (int index = 1; index <= 11; index++) begin
                how = rule(ratio_from_taps(), index);
                if (sw[index] && (how == A_E || how == A_L)) a_closed = 1;
                if (sw[index] && (how == B_E || how == B_L)) b_closed = 1;
            end
            if (a_closed && b_closed) check(0, "phase A and phase B switches overlap");
            if (b_closed) b_seen = 1;
        end
    end

    always @(sel_vin or sel_vout) begin
        #0.1;
        if (sel_vin && sel_vout) check(0, "both vmax legs closed");
    end

    // Flag a switch that changes twice in one time step
    // Where transfers stop, the phase A gates reopen for one clock-to-output
    // delay at the falling clock, which is allowed only with phase B open.
    // Reset is left out, because the ratio clears one register ahead of skip
    // and the phase B switches of ratio 2/3 can pulse then.
    int reopened = 0;
    for (genvar index = 1; index <= 11; index++) begin : pulse
        realtime changed_at = -1.0;
        always @(sw[index]) begin
            if (rst_n === 1'b1 && $realtime == changed_at) begin
                logic [2:0] how;
                how = rule(ratio_from_taps(), index);
                if (model_stopping && clk === 1'b0 && clk_dead === 1'b1 && sw[index] === 1'b1
                    && (how == A_E || how == A_L || how == BOTH)) begin
                    reopened++;
                    check(phase_b_open(), $sformatf("phase B open while S%0d reopens", index));
                end
                else check(0, $sformatf("S%0d pulses to %b", index, sw[index]));
            end
            changed_at = $realtime;
        end
    end

    // Record the strobe timing after reset
    int strobe_clock = -1;
    int clocks_since_reset = 0;
    always @(posedge clk) if (rst_n) clocks_since_reset++;
    always @(posedge clk_range) if (strobe_clock < 0) begin
        strobe_clock = clocks_since_reset;
        check(gate_ladder === 1'b1, "ladder on at the first strobe");
    end

    // Tie every strobe edge to a clock edge
    // clk_dead still lags at the strobe edge, which places the edge within
    // one dead time after the clock edge rather than anywhere in the phase.
    always @(posedge clk_range) begin
        #0.1;
        check(clk === 1'b0 && clk_dead === 1'b1 && gate_ladder === 1'b1,
              "strobe rises at the falling clock with the ladder on");
    end

    always @(negedge clk_range) begin
        #0.1;
        if (rst_n) check(clk === 1'b1 && clk_dead === 1'b0, "strobe falls at the rising clock");
    end

    // Keep the taps still while the strobe is high
    always @(tap_rising) begin
        #0.1;
        if (rst_n) check(clk_range === 1'b0, "taps move while the strobe is high");
    end

    task automatic report(input string step);
        $display("%-44s %0d passed, %0d failed so far (ratio %0d, %0d steps)", step, passed,
                 failed, ratio_from_taps(), steps);
    endtask

    initial begin
        int start;

        // Check the reset state
        rst_n = 1'b0;
        code = 4'b0000;
        repeat (3) cycle(0);
        check(sw === '0 && sel_vin === 1'b1 && sel_vout === 1'b0,
              "switches open and vmax on vin in reset");
        check(gate_ladder === 1'b1 && clk_range === 1'b0 && tap_rising === 4'b0000,
              "ladder on, no strobe and falling taps in reset");
        report("reset state");

        // Expect the first strobe two clocks after reset, with a stale code held off
        #100 rst_n = 1'b1;
        detector_code = 4'b1111;
        cycles(6, 0);
        check(strobe_clock == 3, $sformatf("first strobe at clock %0d after reset, expected 3",
                                           strobe_clock));
        cycles(20, 0);
        check(model_ratio == 0 && tap_rising == 4'b0000, "ratio 2/3 held by the highest input");
        report("first strobe and ratio 2/3");

        // Step up one ratio per transfer to ratio 3
        detector_code = 4'b0000;
        start = steps;
        settle(60);
        check(model_ratio == 4 && steps - start == 4, "four single steps up to ratio 3");
        report("steps up to ratio 3");

        // Hold off transfers while the output is high
        detector_code = 4'b1111;
        b_seen = 0;
        cycles(24, 1);
        check(!b_seen && tap_rising == 4'b1111, "no transfer and no step while above");
        report("pulse skipping holds the ratio");

        // Skip every other pulse on the way down
        start = steps;
        for (int index = 0; index < 10; index++) begin
            cycle(0);
            cycle(1);
        end
        check(model_ratio == 0 && steps - start == 4, "four steps down on alternate transfers");
        report("steps down with skipped pulses");

        // Walk through the thermometer codes
        detector_code = 4'b0111;
        settle(60);
        check(model_ratio == 1 && tap_rising == 4'b1000, "code 0111 gives ratio 1");
        detector_code = 4'b0001;
        settle(60);
        check(model_ratio == 3 && tap_rising == 4'b1110, "code 0001 gives ratio 2");
        detector_code = 4'b0011;
        settle(60);
        check(model_ratio == 2 && tap_rising == 4'b1100, "code 0011 gives ratio 3/2");
        report("thermometer codes and taps");

        // Read other codes as the highest input
        detector_code = 4'b0101;
        settle(60);
        check(model_ratio == 0, "code 0101 gives ratio 2/3");
        detector_code = 4'b0000;
        settle(60);
        detector_code = 4'b1000;
        settle(60);
        check(model_ratio == 0, "code 1000 gives ratio 2/3");
        detector_code = 4'b0000;
        settle(60);
        detector_code = 4'b0010;
        settle(60);
        check(model_ratio == 0, "code 0010 gives ratio 2/3");
        report("other codes read as the highest input");

        // Step the ratio at the clock that starts the strobe count
        detector_code = 4'b0111;
        start = steps;
        do cycle(1); while (!(code === 4'b0111 && model_count == 0));
        cycle(0);
        cycles(4, 1);
        check(model_ratio == 1 && steps - start == 1 && tap_rising == 4'b1000,
              "one step to ratio 1 just ahead of the strobe");
        report("step just ahead of the strobe");

        // Reset in the middle of a transfer
        detector_code = 4'b0011;
        settle(60);

        // Keep transferring through the next falling clock
        above = 1'b0;
        @(negedge clk);
        #(DEAD + 10);
        check(!phase_b_open(), "phase B closed before reset");
        rst_n = 1'b0;
        #1;
        check(sw === '0 && sel_vin === 1'b1 && sel_vout === 1'b0 &&
              gate_ladder === 1'b1 && clk_range === 1'b0 && tap_rising === 4'b0000,
              "reset during a transfer opens every switch at once");
        model_reset();
        cycles(2, 0);
        #100 rst_n = 1'b1;
        strobe_clock = -1;
        clocks_since_reset = 0;
        cycles(8, 0);
        check(strobe_clock == 3, "first strobe again at clock 3 after reset");
        report("reset during a transfer");

        $display("phase A reopened %0d times where transfers stopped", reopened);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "controller testbench failed");
        $finish;
    end

endmodule
