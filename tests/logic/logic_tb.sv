// Controller bench around the converter model
`timescale 1ns / 1ps

module logic_tb;
    import converter_equations::*;

    localparam real PERIOD = 1e9 / CLOCK_FREQUENCY;
    localparam real STROBE = 16 * PERIOD;

    // Limits of the flying nodes and the output
    localparam real NODE_LOW = -0.3;
    localparam real NODE_HIGH = 5.0;
    localparam real OUTPUT_LOW = 1.69;
    localparam real OUTPUT_HIGH = 1.91;

    // Input ramp rates in V/us
    localparam real RAMP_FAST = 0.018;
    localparam real RAMP_SLOW = 0.003;

    // Read the outputs this long after each event, once the time step has settled
    localparam real SETTLE = 0.001;

    localparam int FAILURES_SHOWN = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    real         vin = 3.5;
    real         iload = 20e-6;
    real         vout, input_charge, load_energy;
    logic [11:1] sw;
    logic [3:0]  tap_rising;
    int          pulses;

    anchor_ratio_model dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .iload(iload), .vout(vout),
        .input_charge(input_charge), .load_energy(load_energy), .sw(sw),
        .tap_rising(tap_rising), .pulses(pulses)
    );

    // The vmax legs and the detector strobe are not ports of the model
    wire sel_vin = dut.sel_vin;
    wire sel_vout = dut.sel_vout;
    wire clk_range = dut.clk_range;
    wire gate_ladder = dut.gate_ladder;

    always #(PERIOD / 2.0) clk = ~clk;

    // Failed checks
    int failures = 0;
    int checks = 0;

    function automatic void check(input bit ok, input string reason);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= FAILURES_SHOWN)
                $display("  FAIL at %0.3f ns: %s", $realtime, reason);
        end
    endfunction

    // Switch table by ratio index (2/3, 1, 3/2, 2, 3)
    function automatic logic [11:1] phase_a(input int ratio);
        case (ratio)
            0:       return 11'b00000001111;
            1:       return 11'b00101000011;
            2:       return 11'b00001100001;
            default: return 11'b00101000011;
        endcase
    endfunction

    function automatic logic [11:1] phase_b(input int ratio);
        case (ratio)
            0:       return 11'b00001110000;
            1:       return 11'b00111010000;
            2:       return 11'b11010010000;
            3:       return 11'b11010010000;
            default: return 11'b10000110000;
        endcase
    endfunction

    function automatic string ratio_name(input int ratio);
        case (ratio)
            0:       return "2/3";
            1:       return "1";
            2:       return "3/2";
            3:       return "2";
            4:       return "3";
            default: return "?";
        endcase
    endfunction

    function automatic string switch_list(input logic [11:1] set);
        string text;
        text = "";
        for (int index = 1; index <= 11; index++)
            if (set[index] === 1'b1) text = {text, $sformatf(" S%0d", index)};
            else if (set[index] !== 1'b0) text = {text, $sformatf(" S%0d=%b", index, set[index])};
        if (text.len() == 0) return "none";
        return text.substr(1, text.len() - 1);
    endfunction

    function automatic bit subset(input logic [11:1] set, input logic [11:1] allowed);
        return (set & ~allowed) == '0;
    endfunction

    // Ratio from the taps, -1 for a tap pattern that is no ratio
    function automatic int present_ratio();
        if ($isunknown(tap_rising)) return -1;
        case (tap_rising)
            4'b0000: return 0;
            4'b1000: return 1;
            4'b1100: return 2;
            4'b1110: return 3;
            4'b1111: return 4;
            default: return -1;
        endcase
    endfunction

    // Ratio that an input settles in, reached from above or from below
    function automatic int settled_ratio(input real input_voltage, input bit rising);
        int ratio;
        ratio = 0;
        for (int tap = 0; tap < 4; tap++)
            if (input_voltage < threshold(tap, rising)) ratio++;
        return ratio;
    endfunction

    // Charge solver
    // Nodes: gnd, vin, vout, then the plates t1, b1, t2, b2. A femtofarad from
    // every plate to ground fixes the level of a capacitor whose plates both
    // float. It moves no plate by more than 0.1 mV.
    localparam int GND = 0, VIN = 1, VOUT = 2, T1 = 3, B1 = 4, T2 = 5, B2 = 6;
    localparam real FLYING = 50e-12;
    localparam real STRAY = 1e-15;

    real node[0:6];
    int  group[0:6];
    int  unknown_of[0:6];
    real matrix[0:3][0:4];
    real solution[0:3];

    function automatic int switch_node(input int index, input bit second);
        case (index)
            1:  return second ? VIN : T1;
            2:  return second ? VIN : T2;
            3:  return second ? VOUT : B1;
            4:  return second ? VOUT : B2;
            5:  return second ? VOUT : T1;
            6:  return second ? T2 : B1;
            7:  return second ? GND : B2;
            8:  return second ? VOUT : T2;
            9:  return second ? GND : B1;
            10: return second ? VIN : B1;
            default: return second ? VIN : B2;
        endcase
    endfunction

    function automatic int partner(input int plate);
        case (plate)
            T1:      return B1;
            B1:      return T1;
            T2:      return B2;
            default: return T2;
        endcase
    endfunction

    function automatic string node_name(input int index);
        case (index)
            T1:      return "t1";
            B1:      return "b1";
            T2:      return "t2";
            default: return "b2";
        endcase
    endfunction

    // Place the plates for a set of closed switches, conserving the charge of
    // every group of plates that no rail holds. Returns the number of rails
    // that closed switches join.
    function automatic int place_plates(input logic [11:1] closed);
        int  unknowns, old_group, rail_joins, rail;
        real charge;
        for (int index = 0; index <= 6; index++) group[index] = index;

        // Join the nodes of each closed switch
        for (int index = 1; index <= 11; index++)
            if (closed[index] === 1'b1) begin
                old_group = group[switch_node(index, 1)];
                for (int other = 0; other <= 6; other++)
                    if (group[other] == old_group) group[other] = group[switch_node(index, 0)];
            end

        // Tie each group that holds a rail to it
        rail_joins = 0;
        for (int first = 0; first <= 2; first++)
            for (int second = first + 1; second <= 2; second++)
                if (group[first] == group[second]) rail_joins++;

        // Number the floating groups
        unknowns = 0;
        for (int plate = T1; plate <= B2; plate++) begin
            unknown_of[plate] = -1;
            rail = -1;
            for (int index = 0; index <= 2; index++)
                if (rail < 0 && group[index] == group[plate]) rail = index;
            if (rail < 0) begin
                for (int other = T1; other < plate; other++)
                    if (group[other] == group[plate]) unknown_of[plate] = unknown_of[other];
                if (unknown_of[plate] < 0) begin
                    unknown_of[plate] = unknowns;
                    unknowns++;
                end
            end
        end

        // Write one charge balance for each floating group
        for (int row = 0; row < 4; row++)
            for (int column = 0; column <= 4; column++) matrix[row][column] = 0.0;
        for (int plate = T1; plate <= B2; plate++)
            if (unknown_of[plate] >= 0) begin
                int row, other;
                row = unknown_of[plate];
                other = partner(plate);
                charge = FLYING * (node[plate] - node[other]) + STRAY * node[plate];
                matrix[row][row] += FLYING + STRAY;
                matrix[row][4] += charge;
                if (unknown_of[other] >= 0) matrix[row][unknown_of[other]] -= FLYING;
                else matrix[row][4] += FLYING * rail_voltage(other);
            end

        // Eliminate with partial pivoting
        for (int column = 0; column < unknowns; column++) begin
            int pivot;
            real swap, factor;
            pivot = column;
            for (int row = column + 1; row < unknowns; row++)
                if ((matrix[row][column] < 0 ? -matrix[row][column] : matrix[row][column]) >
                    (matrix[pivot][column] < 0 ? -matrix[pivot][column] : matrix[pivot][column]))
                    pivot = row;
            for (int index = 0; index <= 4; index++) begin
                swap = matrix[column][index];
                matrix[column][index] = matrix[pivot][index];
                matrix[pivot][index] = swap;
            end
            for (int row = 0; row < unknowns; row++)
                if (row != column) begin
                    factor = matrix[row][column] / matrix[column][column];
                    for (int index = column; index <= 4; index++)
                        matrix[row][index] -= factor * matrix[column][index];
                end
        end
        for (int row = 0; row < unknowns; row++) solution[row] = matrix[row][4] / matrix[row][row];

        // Move every plate to its new level
        for (int plate = T1; plate <= B2; plate++)
            if (unknown_of[plate] >= 0) node[plate] = solution[unknown_of[plate]];
            else node[plate] = rail_voltage(plate);
        return rail_joins;
    endfunction

    // Level of the first rail in a node's group
    function automatic real rail_voltage(input int index);
        for (int rail = 0; rail <= 2; rail++)
            if (group[rail] == group[index]) return node[rail];
        return 0.0;
    endfunction

    // Extremes of the flying nodes
    real node_min = 0.0, node_max = 0.0;
    string node_min_at = "", node_max_at = "";
    real case_node_min, case_node_max;

    function automatic void check_nodes(input logic [11:1] closed, input string step);
        int ratio;
        ratio = present_ratio();
        for (int plate = T1; plate <= B2; plate++) begin
            string where;
            where = $sformatf("%s at %.3f V, %s, ratio %s, vin %.3f V, vout %.3f V, switches %s",
                              node_name(plate), node[plate], step, ratio_name(ratio), vin, vout,
                              switch_list(closed));
            check(node[plate] >= NODE_LOW && node[plate] <= NODE_HIGH, where);
            if (node[plate] < node_min) begin
                node_min = node[plate];
                node_min_at = $sformatf("%s at %0.1f ns", where, $realtime);
            end
            if (node[plate] > node_max) begin
                node_max = node[plate];
                node_max_at = $sformatf("%s at %0.1f ns", where, $realtime);
            end
            if (node[plate] < case_node_min) case_node_min = node[plate];
            if (node[plate] > case_node_max) case_node_max = node[plate];
        end
    endfunction

    // Switch events
    bit          watching = 0;
    logic [11:1] last_set = '0;
    int          last_ratio = 0;
    logic        last_clk = 1'b0;
    logic [11:1] seen_since_fall = '0;
    bit          after_change = 0;
    bit          started = 0;
    realtime     last_step_at = -1.0;
    int          switch_events = 0;
    int          ratio_steps = 0;

    task automatic evaluate();
        int ratio, joins;
        logic [11:1] set;
        set = sw;
        ratio = present_ratio();

        // Open the record of the half clock at each falling clock
        if (clk === 1'b0 && last_clk === 1'b1) begin
            seen_since_fall = '0;
            after_change = 0;
        end
        last_clk = clk;

        check(!$isunknown(set), $sformatf("switch vector unknown: %b", set));
        check(ratio >= 0, $sformatf("taps %b are no ratio", tap_rising));
        if (ratio < 0) ratio = last_ratio;

        // Follow a ratio change
        if (ratio != last_ratio) begin
            ratio_steps++;
            check(set == '0, $sformatf("switches %s closed while the ratio changes from %s to %s",
                                       switch_list(set), ratio_name(last_ratio), ratio_name(ratio)));
            if (rst_n === 1'b1) begin
                check(subset(seen_since_fall, phase_a(last_ratio)),
                      $sformatf("switches %s closed in the half clock before the change from %s to %s",
                                switch_list(seen_since_fall), ratio_name(last_ratio),
                                ratio_name(ratio)));
                check(ratio == last_ratio + 1 || ratio == last_ratio - 1,
                      $sformatf("ratio jumps from %s to %s", ratio_name(last_ratio),
                                ratio_name(ratio)));
                if (started && last_step_at >= 0)
                    check($realtime - last_step_at > STROBE - 1.0,
                          $sformatf("ratio steps from %s to %s %0.1f ns after the last step",
                                    ratio_name(last_ratio), ratio_name(ratio),
                                    $realtime - last_step_at));
                if (started) last_step_at = $realtime;
            end
            after_change = 1;
        end
        seen_since_fall |= set;

        // Compare the closed set with the switch table
        if (rst_n !== 1'b1)
            check(set == '0, $sformatf("switches %s closed in reset", switch_list(set)));
        else if (after_change)
            check(subset(set, phase_a(last_ratio)) || subset(set, phase_a(ratio)),
                  $sformatf("switches %s after the change from %s to %s, outside both phases A",
                            switch_list(set), ratio_name(last_ratio), ratio_name(ratio)));
        else if (!subset(set, phase_a(ratio)) && !subset(set, phase_b(ratio))) begin
            logic [11:1] a_only, b_only;
            a_only = phase_a(ratio) & ~phase_b(ratio);
            b_only = phase_b(ratio) & ~phase_a(ratio);
            if ((set & a_only) != '0 && (set & b_only) != '0)
                check(0, $sformatf("switches %s mix phase A and phase B of ratio %s",
                                   switch_list(set), ratio_name(ratio)));
            else
                check(0, $sformatf("switches %s are in neither phase of ratio %s",
                                   switch_list(set), ratio_name(ratio)));
        end
        if (rst_n === 1'b1 && set != '0) started = 1;
        if (rst_n !== 1'b1) begin
            started = 0;
            last_step_at = -1.0;
        end

        // Check the vmax legs
        check((sel_vin === 1'b0 || sel_vin === 1'b1) && (sel_vout === 1'b0 || sel_vout === 1'b1),
              $sformatf("vmax legs unknown: %b %b", sel_vin, sel_vout));
        check(!(sel_vin === 1'b1 && sel_vout === 1'b1), "both vmax legs closed");
        if (sel_vin === 1'b1)
            check(rst_n !== 1'b1 || ratio <= 1,
                  $sformatf("vmax on vin in ratio %s", ratio_name(ratio)));
        if (sel_vout === 1'b1)
            check(rst_n === 1'b1 && ratio >= 2,
                  $sformatf("vmax on vout in ratio %s", ratio_name(ratio)));

        // Move the plates with the rails, then to the new set
        if (set !== last_set) begin
            switch_events++;
            node[VIN] = vin;
            node[VOUT] = vout;
            joins = place_plates(last_set);
            check_nodes(last_set, "with the rails before the switches move");
            joins = place_plates(set);
            check(joins == 0, $sformatf("switches %s join two rails", switch_list(set)));
            check_nodes(set, "after the switches move");
            last_set = set;
        end
        last_ratio = ratio;
    endtask

    always @(sw or tap_rising or rst_n or sel_vin or sel_vout or clk)
        if (watching) begin
            #(SETTLE);
            evaluate();
        end

    // Transfers by clock
    bit transferred = 0;
    int burst = 0, longest_burst = 0, gap = 0, longest_gap = 0;
    int case_longest_burst, case_longest_gap;

    always @(posedge sw[5]) transferred = 1;

    always @(posedge clk) begin
        if (transferred) begin
            burst++;
            gap = 0;
        end
        else begin
            gap++;
            burst = 0;
        end
        if (burst > case_longest_burst) case_longest_burst = burst;
        if (gap > case_longest_gap) case_longest_gap = gap;
        transferred = 0;
    end

    // Output window while the input holds still
    bit  steady = 0;
    bit  outside = 0;
    real case_vout_min, case_vout_max;

    always @(vout)
        if (steady) begin
            if (vout < case_vout_min) case_vout_min = vout;
            if (vout > case_vout_max) case_vout_max = vout;
            if (vout < OUTPUT_LOW || vout > OUTPUT_HIGH) begin
                if (!outside)
                    check(0, $sformatf("output at %.4f V, ratio %s, vin %.3f V, load %.1f uA", vout,
                                       ratio_name(present_ratio()), vin, iload * 1e6));
                outside = 1;
            end
            else outside = 0;
        end

    // Case records
    string case_name;
    int    case_start_pulses;

    task automatic begin_case(input string name);
        case_name = name;
        case_node_min = 10.0;
        case_node_max = -10.0;
        case_vout_min = 10.0;
        case_vout_max = -10.0;
        case_longest_burst = 0;
        case_longest_gap = 0;
        case_start_pulses = pulses;
    endtask

    task automatic end_case();
        string output_range;
        if (longest_burst < case_longest_burst) longest_burst = case_longest_burst;
        if (longest_gap < case_longest_gap) longest_gap = case_longest_gap;
        output_range = "";
        if (case_vout_min < case_vout_max)
            output_range = $sformatf(", output %.3f V to %.3f V", case_vout_min, case_vout_max);
        $display("%-48s ratio %-3s, nodes %6.3f V to %5.3f V, %4d pulses, burst %0d, gap %0d%s, %0d failures",
                 case_name, ratio_name(present_ratio()), case_node_min, case_node_max,
                 pulses - case_start_pulses, case_longest_burst, case_longest_gap, output_range,
                 failures);
    endtask

    // Stimulus steps
    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    task automatic ramp(input real target, input real rate);
        real step;
        step = rate * 0.01;
        while (vin < target - step || vin > target + step) begin
            vin += target > vin ? step : -step;
            #10;
        end
        vin = target;
    endtask

    task automatic expect_ratio(input int ratio, input string what);
        check(present_ratio() == ratio,
              $sformatf("%s: ratio %s at vin %.3f V, expected %s", what,
                        ratio_name(present_ratio()), vin, ratio_name(ratio)));
    endtask

    // Hold an input and run the load sequence
    // The loads step between 20 uA, no load and 1 uA, so that transfers run
    // at almost every clock, in bursts, and stop for tens of microseconds.
    task automatic steady_case(input real input_voltage, input bit rising);
        int ratio;
        begin_case($sformatf("steady %.2f V from %s", input_voltage, rising ? "below" : "above"));
        iload = 20e-6;
        ramp(input_voltage, RAMP_FAST);
        wait_us(40.0);
        ratio = settled_ratio(input_voltage, rising);
        expect_ratio(ratio, case_name);
        steady = 1;
        outside = 0;
        wait_us(60.0);
        iload = 0.0;
        wait_us(200.0);
        iload = 20e-6;
        wait_us(50.0);
        iload = 1e-6;
        wait_us(150.0);
        iload = 20e-6;
        wait_us(60.0);
        steady = 0;
        expect_ratio(ratio, case_name);
        end_case();
    endtask

    // Ramp the input and check the ratio where it ends
    task automatic ramp_case(input real target, input real rate, input real load);
        bit rising;
        rising = target > vin;
        begin_case($sformatf("ramp to %.2f V at %.0f mV/us, %.0f uA", target, rate * 1e3,
                             load * 1e6));
        iload = load;
        ramp(target, rate);
        wait_us(3 * STROBE / 1000.0);
        expect_ratio(settled_ratio(target, rising), case_name);
        end_case();
    endtask

    // Step the input across several thresholds
    // The step comes just after a transfer at no load, so that the ratio
    // walks while transfers are skipped. Each step starts from a ratio whose
    // pulse holds the output above the trip level for longer than the walk.
    // A transfer in a ratio that lags a step by several strobes puts the
    // plates at up to the ratio times the input (7 V for ratio 2 at 3.5 V).
    task automatic step_case(input real from_input, input real to_input);
        bit rising;
        iload = 20e-6;
        ramp(from_input, RAMP_FAST);
        wait_us(20.0);
        rising = to_input > from_input;
        begin_case($sformatf("step from %.2f V to %.2f V at no load", from_input, to_input));
        iload = 0.0;
        @(posedge sw[5]);
        wait_us(2.0);
        vin = to_input;
        wait_us(6 * STROBE / 1000.0);
        expect_ratio(settled_ratio(to_input, rising), case_name);
        end_case();
    endtask

    // Assert reset at a point, hold it, release it and check the reload
    // After reset the detector reads its falling taps, so the first code can
    // ask for a ratio other than the one that was running.
    task automatic reset_here(input string where, input int clocks);
        begin_case($sformatf("reset %s", where));
        rst_n = 1'b0;
        repeat (clocks) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        wait_us(6 * STROBE / 1000.0);
        expect_ratio(settled_ratio(vin, 0), case_name);
        end_case();
    endtask

    // Reset in phase A and in phase B of the ratio that an input settles in
    task automatic reset_in_phases(input real input_voltage);
        string ratio;
        iload = 20e-6;
        ramp(input_voltage, RAMP_FAST);
        wait_us(20.0);
        ratio = ratio_name(present_ratio());
        @(posedge clk);
        #(PERIOD / 4.0);
        check(sw == phase_a(present_ratio()), $sformatf("phase A of ratio %s closed before reset, switches %s",
                                                       ratio, switch_list(sw)));
        reset_here({"in phase A of ratio ", ratio}, 3);
        @(posedge sw[5]);
        #(10.0);
        reset_here({"in phase B of ratio ", ratio}, 3);
    endtask

    // Reset 20 us into a skip at no load, and restart at 20 uA
    task automatic reset_mid_skip(input string where);
        iload = 0.0;
        @(posedge sw[5]);
        wait_us(20.0);
        iload = 20e-6;
        reset_here(where, 3);
    endtask

    // Reset in the half clock before a ratio change
    task automatic reset_in_window(input real from_input, input real to_input);
        string from_ratio, to_ratio;
        iload = 20e-6;
        ramp(from_input, RAMP_FAST);
        wait_us(20.0);
        from_ratio = ratio_name(present_ratio());
        to_ratio = ratio_name(settled_ratio(to_input, to_input > from_input));
        vin = to_input;
        @(posedge clk_range);
        @(negedge clk);
        #(PERIOD / 4.0);
        check(sw == '0 && ratio_name(present_ratio()) == from_ratio,
              $sformatf("window from %s to %s not found, ratio %s, switches %s", from_ratio,
                        to_ratio, ratio_name(present_ratio()), switch_list(sw)));
        reset_here($sformatf("in the window from %s to %s at %.2f V", from_ratio, to_ratio,
                             to_input), 2);
    endtask

    initial begin
        for (int index = 0; index <= 6; index++) node[index] = 0.0;
        #1 rst_n = 1'b0;

        // Power up in reset with empty capacitors
        $display("logic bench: model with design parameters, clock %.0f ns", PERIOD);
        begin_case("power-up at 3.50 V, 20 uA");
        repeat (2) @(posedge clk);
        watching = 1;
        repeat (2) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        wait_us(40.0);
        expect_ratio(0, case_name);
        end_case();

        // Ramp through every threshold
        ramp_case(0.80, RAMP_FAST, 20e-6);
        ramp_case(3.50, RAMP_FAST, 20e-6);
        ramp_case(0.80, RAMP_FAST, 1e-6);
        ramp_case(3.50, RAMP_FAST, 1e-6);
        ramp_case(0.80, RAMP_FAST, 0.0);
        ramp_case(3.50, RAMP_FAST, 0.0);
        ramp_case(0.80, RAMP_SLOW, 20e-6);
        ramp_case(3.50, RAMP_SLOW, 1e-6);

        // Step across several ratios
        step_case(3.50, 1.00);
        step_case(1.30, 3.30);
        step_case(3.30, 1.60);
        step_case(1.60, 3.30);
        step_case(2.60, 0.80);

        // Hold each ratio, from above, then from below at the tops
        steady_case(3.30, 0);
        steady_case(2.60, 0);
        steady_case(1.60, 0);
        steady_case(1.30, 0);
        steady_case(1.00, 0);
        steady_case(0.80, 0);
        steady_case(1.18, 1);
        steady_case(1.53, 1);
        steady_case(2.18, 1);
        steady_case(2.98, 1);
        steady_case(3.50, 1);

        // Reset in both phases of every ratio
        reset_in_phases(3.30);
        reset_in_phases(2.60);
        reset_in_phases(1.60);
        reset_in_phases(1.30);
        reset_in_phases(1.00);

        // Reset in the ladder window and in a long skip
        ramp(1.60, RAMP_FAST);
        wait_us(20.0);
        @(posedge gate_ladder);
        #(PERIOD);
        reset_here("in the ladder window of ratio 3/2", 3);
        reset_mid_skip("mid-skip in ratio 3/2 at no load");

        // Reset in the window of every ratio change
        reset_in_window(3.30, 2.90);
        reset_in_window(2.90, 3.05);
        reset_in_window(2.30, 2.10);
        reset_in_window(2.10, 2.25);
        reset_in_window(1.70, 1.40);
        reset_in_window(1.40, 1.65);
        reset_in_window(1.30, 1.05);
        reset_in_window(1.05, 1.25);

        // Reset in ratio 2 with the input between the falling and rising taps
        ramp(1.53, RAMP_FAST);
        wait_us(20.0);
        reset_mid_skip("mid-skip in ratio 2 at 1.53 V from below");

        // Confirm that transfers ran at every clock and stopped for long stretches
        check(longest_burst >= 4, $sformatf("longest burst of transfers %0d clocks", longest_burst));
        check(longest_gap >= 100, $sformatf("longest gap between transfers %0d clocks", longest_gap));

        $display("%0d switch events, %0d ratio steps, %0d pulses, longest burst %0d clocks, longest gap %0d clocks",
                 switch_events, ratio_steps, pulses, longest_burst, longest_gap);
        $display("lowest node %.3f V: %s", node_min, node_min_at);
        $display("highest node %.3f V: %s", node_max, node_max_at);
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
