// Controller testbench

`timescale 1ns / 1ps

module controller_tb;

    localparam real PERIOD = 500.0;
    localparam real DEAD   = 30.0;
    localparam real ORDER  = 40.0;

    // Check outputs a few gate delays after each edge
    // The kit's functional models give every cell 1 ns, and the deepest
    // path from a clock edge to a switch is four cells.
    localparam real SETTLE = 6.0;

    // Name the switch rules
    // UNITY closes late in phase A and early in phase B, and stays closed
    // across the falling clock.
    localparam logic [2:0] NONE = 3'd0, A_E = 3'd1, A_L = 3'd2, B_E = 3'd3, B_L = 3'd4, UNITY = 3'd5;

    // Name the phases of a cycle
    localparam int STOPPED = 0, GAP = 1, A_EARLY = 2, A_FULL = 3, B_EARLY = 4, B_FULL = 5, OPEN = 6;

    // Name the ratios by index
    localparam int TWO_THIRDS = 0, ONE = 1, THREE_HALVES = 2, TWO = 3, THREE = 4;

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
    string misses[$];

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            if (failed <= 20) $display("  FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Keep the reference model state
    // The frame position counts half clocks from the first rising edge of
    // the ring (0) to the falling edge that ends its fourth ring (31).
    int model_position = 0;
    bit model_running = 0;
    bit model_skip = 0;
    bit model_transfer = 0;
    bit model_window = 0;
    bit model_stopping = 0;
    bit model_opening = 0;
    bit model_fresh = 0;
    int model_next = 0;
    int model_ratio = 0;
    int steps = 0;
    int fresh_phases = 0;
    int unity_phases = 0;
    int window_phases = 0;
    realtime stepped_at[$];

    function automatic bit model_ladder(input int position);
        return position < 6;
    endfunction

    function automatic bit model_strobe(input int position);
        return position == 5;
    endfunction

    // Allow the first start at the last two rising clocks of a ring while
    // slow[1] is high
    function automatic bit model_may_start(input int position);
        return position == 14 || position == 16 || position == 22 || position == 24;
    endfunction

    // Look up a switch rule, one ratio per field from 2/3 (bits 2:0) to 3
    function automatic logic [2:0] rule(input int ratio, input int index, input bit fresh);
        logic [14:0] row;
        case (index)
            1:  row = {A_E,  A_E,  A_E,  A_E,   A_E};
            2:  row = {A_E,  A_E,  NONE, A_E,   A_E};
            3:  row = {NONE, NONE, NONE, NONE,  A_L};
            4:  row = {NONE, NONE, NONE, NONE,  A_L};
            5:  row = {B_L,  B_L,  B_L,  B_E,   B_L};
            6:  row = {B_L,  NONE, A_E,  NONE,  B_L};
            7:  row = {A_E,  A_E,  A_L,  UNITY, B_E};
            8:  row = {NONE, B_L,  B_L,  B_E,   NONE};
            9:  row = {A_E,  A_E,  NONE, UNITY, NONE};
            10: row = {NONE, B_E,  B_E,  NONE,  NONE};
            11: row = {B_E,  B_E,  B_E,  NONE,  NONE};
            default: row = '0;
        endcase
        if (fresh && ratio == THREE_HALVES) begin
            if (index == 6) return A_L;
            if (index == 7) return A_E;
        end
        return row[3 * ratio +: 3];
    endfunction

    // Close a switch of both phases outside the dead times
    function automatic bit closed(input logic [2:0] how, input int phase);
        case (how)
            UNITY:   return phase == A_FULL || phase == B_EARLY || phase == B_FULL;
            A_E:     return phase == A_EARLY || phase == A_FULL;
            A_L:     return phase == A_FULL;
            B_E:     return phase == B_EARLY || phase == B_FULL;
            B_L:     return phase == B_FULL;
            default: return 1'b0;
        endcase
    endfunction

    function automatic logic [11:1] expected_switches(input int ratio, input int phase,
                                                      input bit fresh);
        logic [11:1] value;
        for (int index = 1; index <= 11; index++)
            value[index] = closed(rule(ratio, index, fresh), phase);
        return value;
    endfunction

    function automatic int ratio_of(input logic [3:0] code_in);
        case (code_in)
            4'b1111: return TWO_THIRDS;
            4'b0111: return ONE;
            4'b0011: return THREE_HALVES;
            4'b0001: return TWO;
            4'b0000: return THREE;
            default: return TWO_THIRDS;
        endcase
    endfunction

    function automatic logic [3:0] taps_of(input int ratio);
        return {ratio >= 1, ratio >= 2, ratio >= 3, ratio >= 4};
    endfunction

    function automatic int ratio_from_taps();
        return tap_rising[3] + tap_rising[2] + tap_rising[1] + tap_rising[0];
    endfunction

    // Clear the reference model at reset
    // The ratio keeps its value until the next rising clock, as the register
    // does.
    task automatic model_reset();
        model_position = 0;
        model_running = 0;
        model_skip = 0;
        model_transfer = 0;
        model_window = 0;
        model_stopping = 0;
        model_opening = 0;
        model_fresh = 0;
        model_next = 0;
    endtask

    // Advance the frame position if the edge is the next one of the frame
    // Out of reset the ring waits at its first rising edge, so a rising edge
    // that comes first is skipped.
    task automatic model_advance(input bit rising);
        bit next_rising;
        next_rising = ((model_position + 1) % 2) == 0;
        if (rising == next_rising) model_position = (model_position + 1) % 32;
    endtask

    // Advance the reference model at a rising clock
    // The ratio follows the next ratio at every rising clock. Phase A closes
    // by the clock after a transfer, at the first start and at the ratio
    // change. The last two use the order for capacitors left by phase A.
    task automatic model_rise();
        bit started;
        if (model_running && model_next != model_ratio) begin
            steps++;
            stepped_at.push_back($realtime);
        end
        model_ratio = model_next;
        model_opening = 0;
        model_fresh = 0;
        if (!rst_n) return;
        model_advance(1);
        started = !model_running && model_may_start(model_position) && !model_skip;
        if (started) model_running = 1;
        model_opening = model_running && (model_transfer || started || model_window);
        model_fresh = model_opening && (model_window || started);
    endtask

    // Advance the reference model at a falling clock
    // Until the first start the next ratio is picked at every falling clock
    // outside the ladder window, and after it only at position 7, where the
    // stage opens every switch instead of running a transfer.
    task automatic model_fall();
        int target;
        if (!rst_n) return;
        model_advance(0);
        if (!model_ladder(model_position) && (!model_running || model_position == 7)) begin
            target = ratio_of(code);
            if (target > model_ratio) model_next = model_ratio + 1;
            else if (target < model_ratio) model_next = model_ratio - 1;
            else model_next = model_ratio;
        end
        model_skip = above || (model_ratio == TWO_THIRDS && !model_skip);
        model_window = model_running && model_position == 7;
        model_transfer = model_running && !model_skip && !model_window;
    endtask

    // Compare the switches and vmax legs with a phase
    task automatic expect_phase(input int phase, input bit in_gap, input string where);
        string detail;
        logic [11:1] want;
        want = expected_switches(model_ratio, phase, model_fresh);
        $sformat(detail, "%s ratio %0d phase %0d switches %b, expected %b", where, model_ratio,
                 phase, sw, want);
        check(sw === want, detail);
        if (!rst_n)
            check(sel_vin === 1'b1 && sel_vout === 1'b0, {where, " vmax legs in reset"});
        else if (in_gap)
            check(sel_vin === 1'b0 && sel_vout === 1'b0, {where, " vmax legs open in the gap"});
        else
            check(sel_vin === (model_ratio <= ONE) && sel_vout === (model_ratio >= THREE_HALVES),
                  {where, " vmax leg for the ratio"});
        if (phase == A_EARLY && model_fresh && model_ratio == THREE_HALVES) fresh_phases++;
        if (phase == A_EARLY && model_fresh) window_phases++;
        if (phase == A_EARLY && model_ratio == ONE) unity_phases++;
    endtask

    // Wait until an offset after the last rising clock
    realtime edge_time;

    task automatic at(input real offset);
        #(edge_time + offset - $realtime);
    endtask

    // Check one clock cycle against the model, with above for this cycle
    task automatic cycle(input bit above_next);
        bit opening;
        string detail;
        @(posedge clk);
        edge_time = $realtime;
        model_rise();
        opening = model_opening;

        at(SETTLE);
        $sformat(detail, "position %0d gate_ladder %b clk_range %b", model_position,
                 gate_ladder, clk_range);
        check(gate_ladder === (!rst_n || model_ladder(model_position)) && clk_range === 1'b0,
              detail);
        $sformat(detail, "ratio %0d taps %b", model_ratio, tap_rising);
        check(tap_rising === taps_of(model_ratio), detail);
        if (!model_running) expect_phase(STOPPED, rst_n, "after clk");
        else expect_phase(opening ? GAP : A_FULL, 1, "after clk");

        at(DEAD + SETTLE);
        if (model_running) expect_phase(opening ? A_EARLY : A_FULL, 0, "after clk_dead");
        at(ORDER + SETTLE);
        if (model_running) expect_phase(A_FULL, 0, "after clk_order");

        // Present above only around the falling clock
        // Above holds the opposite value everywhere else in the cycle, so a
        // sample taken at the rising clock or at clk_order shows as a wrong
        // phase B.
        at(PERIOD / 2 - 10);
        above = above_next;
        at(PERIOD / 2 - 1);
        $sformat(detail, "position %0d clk_range %b before clk falls", model_position, clk_range);
        check(clk_range === 1'b0, detail);
        model_fall();
        model_stopping = opening && !model_transfer && !model_window;
        at(PERIOD / 2 + 0.5);
        above = !above_next;

        at(PERIOD / 2 + SETTLE);
        model_stopping = 0;
        $sformat(detail, "position %0d gate_ladder %b clk_range %b after clk falls",
                 model_position, gate_ladder, clk_range);
        check(gate_ladder === (!rst_n || model_ladder(model_position))
              && clk_range === (rst_n && model_strobe(model_position)), detail);
        if (!model_running) expect_phase(STOPPED, 0, "after clk falls");
        else expect_phase(model_transfer ? GAP : model_window ? OPEN : A_FULL, 0,
                          "after clk falls");
        at(PERIOD / 2 + DEAD + SETTLE);
        if (!model_running) expect_phase(STOPPED, 0, "after clk_dead falls");
        else expect_phase(model_transfer ? B_EARLY : model_window ? OPEN : A_FULL, 0,
                          "after clk_dead falls");
        at(PERIOD / 2 + ORDER + SETTLE);
        if (!model_running) expect_phase(STOPPED, 0, "after clk_order falls");
        else expect_phase(model_transfer ? B_FULL : model_window ? OPEN : A_FULL, 0,
                          "after clk_order falls");
        at(PERIOD - 1);
        $sformat(detail, "position %0d gate_ladder %b clk_range %b before clk rises",
                 model_position, gate_ladder, clk_range);
        check(gate_ladder === (!rst_n || model_ladder(model_position))
              && clk_range === (rst_n && model_strobe(model_position)), detail);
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
            how = rule(ratio_from_taps(), index, 0);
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
                how = rule(ratio_from_taps(), index, 0);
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

    // Flag a switch that changes twice in one time step, or closes in reset
    // Where transfers stop, the phase A gates reopen for one clock-to-output
    // delay at the falling clock, which is allowed only with phase B open.
    // At the falling clock that opens the ratio change window, skip and the
    // window decode change together, and phase A may close again for that
    // delay while it opens.
    int reopened = 0;
    int reclosed = 0;
    for (genvar index = 1; index <= 11; index++) begin : pulse
        realtime changed_at = -1.0;
        always @(sw[index]) begin
            if (sw[index] === 1'b1 && rst_n !== 1'b1)
                check(0, $sformatf("S%0d closes in reset", index));
            if ($realtime == changed_at) begin
                logic [2:0] how;
                how = rule(ratio_from_taps(), index, 0);
                if (model_stopping && clk === 1'b0 && clk_dead === 1'b1 && sw[index] === 1'b1
                    && (how == A_E || how == A_L || how == UNITY)) begin
                    reopened++;
                    check(phase_b_open(), $sformatf("phase B open while S%0d reopens", index));
                end
                else if (model_window && clk === 1'b0 && clk_dead === 1'b1 && sw[index] === 1'b0
                         && (how == A_E || how == A_L || how == UNITY)) begin
                    reclosed++;
                    check(phase_b_open(), $sformatf("phase B open while S%0d recloses", index));
                end
                else check(0, $sformatf("S%0d pulses to %b", index, sw[index]));
            end
            changed_at = $realtime;
        end
    end

    // Record the strobes
    realtime released_at = 0.0;
    realtime first_strobe_at = -1.0;
    realtime last_strobe_at = -1.0;
    int strobes = 0;

    always @(negedge rst_n) begin
        first_strobe_at = -1.0;
        last_strobe_at = -1.0;
    end

    always @(posedge rst_n) released_at = $realtime;

    // Check each strobe against the clock, the ladder and the last strobe
    // clk_dead still lags at the strobe edge, which places the edge within
    // one dead time after the clock edge rather than anywhere in the phase.
    always @(posedge clk_range) begin
        #0.1;
        if (rst_n) begin
            check(clk === 1'b0 && clk_dead === 1'b1 && gate_ladder === 1'b1,
                  "strobe rises at the falling clock with the ladder on");
            if (first_strobe_at < 0) begin
                first_strobe_at = $realtime;
                check($realtime - released_at >= 2 * PERIOD
                      && $realtime - released_at < 3 * PERIOD,
                      $sformatf("first strobe %0.1f ns after reset", $realtime - released_at));
                check(tap_rising === 4'b0000, "falling taps at the first strobe");
            end
            else begin
                strobes++;
                check($realtime - last_strobe_at > 16 * PERIOD - 1
                      && $realtime - last_strobe_at < 16 * PERIOD + 1,
                      $sformatf("strobe %0.1f ns after the last", $realtime - last_strobe_at));
            end
            last_strobe_at = $realtime;
        end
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
        $display("%-48s %0d passed, %0d failed so far (ratio %0d, %0d steps)", step, passed,
                 failed, ratio_from_taps(), steps);
    endtask

    // Hold reset for a few clocks and release it a quarter clock after a
    // rising edge, so that the ring starts at the falling edge
    task automatic reset_and_release(input int clocks);
        @(posedge clk);
        edge_time = $realtime;
        model_rise();
        at(PERIOD / 4);
        rst_n = 1'b0;
        model_reset();
        at(PERIOD / 2 - 1);
        cycles(clocks, 0);
        @(posedge clk);
        edge_time = $realtime;
        model_rise();
        at(PERIOD / 4);
        rst_n = 1'b1;
        at(PERIOD / 2 - 1);
        model_fall();
    endtask

    // Run from reset to the first switching and check the load
    task automatic load(input logic [3:0] stale, input logic [3:0] wanted, input string what);
        int start;
        code = stale;
        detector_code = wanted;
        start = steps;
        b_seen = 0;
        while (!model_running) begin
            check(sw === '0 && !b_seen, {what, ": switches open until the first start"});
            cycle(0);
            if (model_position < 8)
                check(tap_rising === 4'b0000, {what, ": falling taps before the first code"});
        end
        check(model_ratio == ratio_of(wanted) && tap_rising === taps_of(ratio_of(wanted)),
              {what, ": ratio loaded before the switches start"});
        cycles(3, 0);
        check(model_running && b_seen, {what, ": transfers start after the load"});
        check(steps == start, {what, ": first switching in the ratio of the first code"});
    endtask

    // Check that the steps since an index came one strobe apart
    function automatic bit one_step_a_strobe(input int first);
        for (int index = first + 1; index < stepped_at.size(); index++)
            if (stepped_at[index] - stepped_at[index - 1] != 16 * PERIOD) return 0;
        return 1;
    endfunction

    // Set a new code and mark where the steps toward it start
    task automatic new_code(input logic [3:0] value, output int start, output int first);
        detector_code = value;
        b_seen = 0;
        start = steps;
        first = stepped_at.size();
    endtask

    // Record any switch that closes
    bit closed_seen = 0;
    always @(sw) if (sw !== '0) closed_seen = 1;

    initial begin
        int start, first, windows;

        // Check the reset state
        rst_n = 1'b0;
        code = 4'b0000;
        repeat (3) cycle(0);
        check(sw === '0 && sel_vin === 1'b1 && sel_vout === 1'b0,
              "switches open and vmax on vin in reset");
        check(gate_ladder === 1'b1 && clk_range === 1'b0 && tap_rising === 4'b0000,
              "ladder on, no strobe and falling taps in reset");
        report("reset state");

        // Load ratio 2 from the first code, with a stale code held off
        reset_and_release(1);
        load(4'b0000, 4'b0001, "first load");
        check(first_strobe_at >= 0, "first strobe seen");
        report("first code loads ratio 2");

        // Step one ratio per strobe between ratios 2/3 and 3
        detector_code = 4'b0000;
        settle(120);
        check(model_ratio == THREE, "one step up to ratio 3");
        new_code(4'b1111, start, first);
        settle(120);
        check(model_ratio == TWO_THIRDS && steps - start == 4 && one_step_a_strobe(first),
              "four steps down to ratio 2/3, one a strobe");
        new_code(4'b0000, start, first);
        settle(120);
        check(model_ratio == THREE && steps - start == 4 && one_step_a_strobe(first),
              "four steps up to ratio 3, one a strobe");
        report("steps between ratios 2/3 and 3");

        // Walk the ratio while transfers are skipped
        // Before this change the ratio stood still without transfers.
        new_code(4'b1111, start, first);
        windows = window_phases;
        cycles(80, 1);
        check(!b_seen && model_ratio == TWO_THIRDS && steps - start == 4
              && one_step_a_strobe(first), "four steps down without a transfer");
        check(window_phases - windows == 5, "phase A reclosed in order at every strobe");
        report("ratio walks while pulses are skipped");

        // Cross two thresholds in one long skip
        // The code jumps from 2/3 to 3/2, and the ratio passes through ratio 1
        // with every switch open between each pair of phase A sets.
        cycles(20, 0);
        new_code(4'b0011, start, first);
        windows = fresh_phases;
        cycles(48, 1);
        check(!b_seen && model_ratio == THREE_HALVES && steps - start == 2
              && one_step_a_strobe(first), "two steps to ratio 3/2 in one skip");
        check(fresh_phases > windows, "S1 and S7 first when 3/2 is entered from phase A");
        new_code(4'b1111, start, first);
        cycles(48, 1);
        check(!b_seen && model_ratio == TWO_THIRDS && steps - start == 2
              && one_step_a_strobe(first), "two steps back to ratio 2/3 in one skip");
        report("two thresholds crossed in one skip");

        // Skip every other pulse on the way down
        detector_code = 4'b0000;
        settle(120);
        detector_code = 4'b1111;
        start = steps;
        for (int index = 0; index < 40; index++) begin
            cycle(0);
            cycle(1);
        end
        check(model_ratio == TWO_THIRDS && steps - start == 4,
              "four steps down with alternate transfers");
        report("steps down with skipped pulses");

        // Walk through the thermometer codes
        detector_code = 4'b0111;
        settle(120);
        check(model_ratio == ONE && tap_rising == 4'b1000, "code 0111 gives ratio 1");
        detector_code = 4'b0001;
        settle(120);
        check(model_ratio == TWO && tap_rising == 4'b1110, "code 0001 gives ratio 2");
        detector_code = 4'b0011;
        settle(120);
        check(model_ratio == THREE_HALVES && tap_rising == 4'b1100, "code 0011 gives ratio 3/2");
        report("thermometer codes and taps");

        // Read other codes as the highest input
        detector_code = 4'b0101;
        settle(120);
        check(model_ratio == TWO_THIRDS, "code 0101 gives ratio 2/3");
        detector_code = 4'b0000;
        settle(120);
        detector_code = 4'b1000;
        settle(120);
        check(model_ratio == TWO_THIRDS, "code 1000 gives ratio 2/3");
        detector_code = 4'b0000;
        settle(120);
        detector_code = 4'b0010;
        settle(120);
        check(model_ratio == TWO_THIRDS, "code 0010 gives ratio 2/3");
        report("other codes read as the highest input");

        // Order phase A after ratio changes with transfers running
        detector_code = 4'b0111;
        settle(120);
        detector_code = 4'b0011;
        start = fresh_phases;
        settle(120);
        check(model_ratio == THREE_HALVES && fresh_phases > start,
              "S1 and S7 first after stepping from ratio 1 to 3/2");
        start = unity_phases;
        detector_code = 4'b0111;
        settle(120);
        check(model_ratio == ONE && unity_phases > start, "phase A of ratio 1 after ratio 3/2");
        report("phase A order after ratio changes");

        // Step the ratio at the strobe while transfers are skipped
        // Before this change the step waited for the first transfer.
        detector_code = 4'b0011;
        settle(120);
        detector_code = 4'b0111;
        start = steps;
        do cycle(1); while (!(code === 4'b0111 && model_position == 7));
        cycle(1);
        check(model_ratio == ONE && steps - start == 1 && tap_rising == 4'b1000,
              "one step to ratio 1 at the strobe without a transfer");
        report("step at the strobe");

        // Reset in the middle of a transfer in ratio 1
        // The model skips the clock that the transfer is taken from, and
        // reset clears its position.
        settle(120);
        above = 1'b0;
        @(negedge clk);
        #(DEAD + 10);
        check(!phase_b_open(), "phase B closed before reset");
        rst_n = 1'b0;
        #(SETTLE);
        check(sw === '0 && sel_vin === 1'b1 && sel_vout === 1'b0 &&
              gate_ladder === 1'b1 && clk_range === 1'b0,
              "reset during a transfer opens every switch at once");
        model_reset();
        cycle(0);
        check(tap_rising === 4'b0000, "falling taps from the first rising clock in reset");
        start = fresh_phases;
        reset_and_release(2);
        load(4'b1111, 4'b0011, "load after ratio 1");
        check(fresh_phases == start + 1, "S1 and S7 first at the first start in ratio 3/2");
        report("reset during a transfer, load into 3/2");

        // Reset in phase A while transfers are held off
        detector_code = 4'b0000;
        settle(120);
        cycles(3, 1);
        @(posedge clk);
        #(DEAD + 50);
        rst_n = 1'b0;
        #(SETTLE);
        check(sw === '0 && sel_vin === 1'b1 && sel_vout === 1'b0,
              "reset in phase A opens every switch at once");
        model_reset();
        reset_and_release(2);
        load(4'b0000, 4'b0111, "load after ratio 3");
        report("reset in phase A, load into 1");

        // Hold every switch open after reset while the output is high
        // Before this change the first phase A closed eight clocks after
        // reset whatever the comparator said.
        reset_and_release(2);
        code = 4'b1111;
        detector_code = 4'b0111;
        closed_seen = 0;
        cycles(60, 1);
        check(!closed_seen && !model_running && model_ratio == ONE,
              "switches open and ratio loaded while the output stays high");
        b_seen = 0;
        do cycle((model_position + 3) % 32 != 14); while (!model_running);
        check(closed_seen && !b_seen, "first start closes phase A before any transfer");
        cycles(3, 0);
        check(b_seen, "transfers follow the first start");
        report("first start waits for the comparator");

        // Load each ratio from reset
        for (int ratio = TWO_THIRDS; ratio <= THREE; ratio++) begin
            reset_and_release(2);
            load(4'b1010, ~taps_of(ratio), $sformatf("load ratio %0d", ratio));
        end
        report("first code loads every ratio");

        $display("phase A reopened %0d times where transfers stopped, reclosed %0d times", reopened,
                 reclosed);
        $display("%0d phases A closed at a ratio change, %0d in ratio 3/2 with S1 and S7 first",
                 window_phases, fresh_phases);
        $display("%0d strobes sixteen clocks apart", strobes);
        foreach (misses[index]) $display("known miss: %s", misses[index]);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "controller testbench failed");
        $finish;
    end

endmodule
