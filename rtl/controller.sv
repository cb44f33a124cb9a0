// Converter controller

module controller (
    input  logic        clk,
    input  logic        clk_dead,
    input  logic        clk_order,
    input  logic        rst_n,
    input  logic        above,
    input  logic [3:0]  code,
    output logic [11:1] sw,
    output logic        sel_vin,
    output logic        sel_vout,
    output logic        gate_ladder,
    output logic        clk_range,
    output logic [3:0]  tap_rising
);

    logic       run;
    logic       skip;
    logic [3:0] ring;
    logic       half;
    logic       waiting;
    logic [3:0] ratio;

    // Start one clock after reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) run <= 1'b0;
        else        run <= 1'b1;

    // Skip the transfer while the output is high
    // Sample above at the falling clock edge, so that every register is
    // clocked within a few nanoseconds of a clk edge. When transfers stop,
    // the phase A gates open for one clock-to-output delay at that edge.
    always_ff @(negedge clk or negedge run)
        if (!run) skip <= 1'b1;
        else      skip <= above;

    // Form the phase gates
    // Only the ratio 2/3 terms of the switch table need run. The ratio leaves
    // 2/3 only through a transfer, and a transfer needs run.
    logic a_early, a_late, b_early, b_late, b_idle;
    assign a_early = skip | (clk & clk_dead);
    assign a_late  = skip | (clk & clk_order);
    assign b_early = ~skip & ~clk & ~clk_dead;
    assign b_late  = ~skip & ~clk & ~clk_order;
    assign b_idle  = ~b_early;

    // Count sixteen clocks
    // A four-stage Johnson ring and a half flag that toggles mid-ring make
    // the count. Each clock changes one bit that the decodes read, which
    // keeps gate_ladder and clk_range free of glitches.
    always_ff @(posedge clk or negedge run)
        if (!run) ring <= 4'b0000;
        else      ring <= {ring[2:0], ~ring[3]};

    always_ff @(posedge ring[3] or negedge run)
        if (!run) half <= 1'b0;
        else      half <= ~half;

    // Decode the detector strobes
    // The strobe rises at the falling clock edge, half a clock after any
    // ratio step has moved the comparator taps.
    assign gate_ladder = ~half & ~ring[2] & ~ring[3];
    assign clk_range   = ~half & ring[1] & ~ring[2] & ~clk;

    // Wait for the first strobe
    // The range comparators hold each decision until the next strobe, and
    // every decision comes from a strobe with the ladder settled. The code
    // therefore needs no register of its own. ring[2] first rises as
    // clk_range falls.
    always_ff @(posedge ring[2] or negedge rst_n)
        if (!rst_n) waiting <= 1'b1;
        else        waiting <= 1'b0;

    // Convert the code to a target ratio
    // Target and ratio are thermometer codes (bit k set above ratio index k).
    // A code that is not a thermometer code reads as the highest input. Only
    // target[0] waits for the first strobe, because ratio 2/3 cannot step
    // without it.
    logic       thermometer;
    logic [3:0] target;
    assign thermometer = (code[3] <= code[2]) && (code[2] <= code[1]) && (code[1] <= code[0]);
    assign target[0]   = ~waiting & thermometer & ~code[3];
    assign target[1]   = thermometer & ~code[2];
    assign target[2]   = thermometer & ~code[1];
    assign target[3]   = thermometer & ~code[0];

    // Step the ratio at the end of each transfer
    // One step flips one bit of the thermometer code. The switch decode
    // therefore never passes through a third ratio.
    logic [3:0] stepped;
    assign stepped[0] = ratio[1] | target[0];
    assign stepped[1] = ratio[2] | (ratio[0] & target[1]);
    assign stepped[2] = ratio[3] | (ratio[1] & target[2]);
    assign stepped[3] = ratio[2] & target[3];

    always_ff @(posedge b_idle or negedge rst_n)
        if (!rst_n) ratio <= 4'b0000;
        else        ratio <= stepped;

    // Decode the ratio
    logic two_thirds, unity, three_halves, double, triple;
    assign two_thirds   = ~ratio[0];
    assign unity        = ratio[0] & ~ratio[1];
    assign three_halves = ratio[1] & ~ratio[2];
    assign double       = ratio[2] & ~ratio[3];
    assign triple       = ratio[3];

    // Keep S7 and S9 closed through both phases of ratio 1
    // They open for each dead time like every other switch, which keeps
    // them clear of the phase B switches of the ratio before.
    logic unity_on;
    assign unity_on = unity & (a_early | b_early);

    // Drive the switches
    assign sw[1]  = a_early & run;
    assign sw[2]  = a_early & run & ~three_halves;
    assign sw[3]  = a_early & run & two_thirds;
    assign sw[4]  = a_early & run & two_thirds;
    assign sw[5]  = b_late | (b_early & unity);
    assign sw[6]  = (b_late & (two_thirds | triple)) | (a_early & three_halves);
    assign sw[7]  = (b_early & two_thirds) | unity_on | (a_late & three_halves)
                  | (a_early & (double | triple));
    assign sw[8]  = (b_early & unity) | (b_late & (three_halves | double));
    assign sw[9]  = unity_on | (a_early & (double | triple));
    assign sw[10] = b_early & (three_halves | double);
    assign sw[11] = b_early & (three_halves | double | triple);

    // Select the vmax leg
    // Both legs open for one dead time after each rising clock, when the
    // ratio may change.
    logic gap;
    assign gap      = clk & ~clk_dead;
    assign sel_vin  = ~run | (~ratio[1] & ~gap);
    assign sel_vout = ratio[1] & ~gap;

    // Pick the comparator taps
    assign tap_rising = {ratio[0], ratio[1], ratio[2], ratio[3]};

endmodule
