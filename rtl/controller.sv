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

    // Every register takes its data from registers clocked at least half a
    // clock away, itself included. A transistor-level run that steps across
    // a clock edge in one go can otherwise capture the new data.

    logic [3:0] ring;
    logic [2:0] slow;
    logic       active;
    logic       skip;
    logic [3:0] next_ratio;
    logic [3:0] ratio;
    logic       after_unity;

    // Count four clocks
    // The Johnson ring alternates between rising and falling edges and moves
    // one stage every half clock. Reset places it at its first rising edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ring[0] <= 1'b1;
        else        ring[0] <= ~ring[3];

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) ring[1] <= 1'b0;
        else        ring[1] <= ring[0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ring[2] <= 1'b0;
        else        ring[2] <= ring[1];

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) ring[3] <= 1'b0;
        else        ring[3] <= ring[2];

    // Count four rings
    // Each stage fires once a ring and reads a stage that fires later in the
    // ring, or the inverse of one that fired earlier. slow[0] changes at the
    // ring's first rising edge and slow[2] at its last, so the ladder window
    // that they decode opens and closes while the clock is high.
    always_ff @(posedge ring[0] or negedge rst_n)
        if (!rst_n) slow[0] <= 1'b0;
        else        slow[0] <= slow[1];

    always_ff @(posedge ring[1] or negedge rst_n)
        if (!rst_n) slow[1] <= 1'b0;
        else        slow[1] <= slow[2];

    always_ff @(negedge ring[2] or negedge rst_n)
        if (!rst_n) slow[2] <= 1'b0;
        else        slow[2] <= ~slow[0];

    // Decode the detector strobes
    // The ladder is on during reset and for the first three clocks of every
    // sixteen. The strobe rises at the falling edge of the third.
    assign gate_ladder = ~slow[0] & ~slow[2];
    assign clk_range   = gate_ladder & ring[2] & ~ring[1];

    // Start switching eight clocks after reset
    // By then the first code has been taken and the ratio has reached it.
    always_ff @(posedge slow[0] or negedge rst_n)
        if (!rst_n) active <= 1'b0;
        else        active <= 1'b1;

    // Skip the transfer while the output is high
    // Skip stays low until the switches start, so that the ratio register is
    // clocked at every rising edge and the first phase A closes in order.
    always_ff @(negedge clk or negedge active)
        if (!active) skip <= 1'b0;
        else         skip <= above;

    // Form the phase gates
    // Skip is never high without active, so the phase A gates need active
    // only on their clock terms.
    logic b_idle, a_early, a_late, b_early, b_late, gap;
    assign b_idle  = skip | clk | clk_dead;
    assign a_early = skip | (clk & clk_dead & active);
    assign a_late  = skip | (clk & clk_order & active);
    assign b_early = active & ~b_idle;
    assign b_late  = active & ~skip & ~clk & ~clk_order;
    assign gap     = clk & ~clk_dead;

    // Convert the code to a target ratio
    // Target and ratio are thermometer codes (bit k set above ratio index k).
    // A code that is not a thermometer code reads as the highest input.
    logic       thermometer;
    logic [3:0] target;
    assign thermometer = (code[3] <= code[2]) && (code[2] <= code[1]) && (code[1] <= code[0]);
    assign target[0]   = thermometer & ~code[3];
    assign target[1]   = thermometer & ~code[2];
    assign target[2]   = thermometer & ~code[1];
    assign target[3]   = thermometer & ~code[0];

    // Pick the next ratio at the falling clock
    // One step flips one bit of the thermometer code, so the switch decode
    // never passes through a third ratio. The register is not clocked while
    // the ladder is on. This keeps it clear of the code changing at the
    // strobe, and holds it at ratio 2/3 from reset to the first code.
    logic ladder_clock;
    assign ladder_clock = clk | gate_ladder;

    always_ff @(negedge ladder_clock or negedge rst_n)
        if (!rst_n) next_ratio <= 4'b0000;
        else begin
            next_ratio[0] <= ratio[1] | target[0];
            next_ratio[1] <= ratio[2] | (ratio[0] & target[1]);
            next_ratio[2] <= ratio[3] | (ratio[1] & target[2]);
            next_ratio[3] <= ratio[2] & target[3];
        end

    // Step the ratio at the end of each transfer
    // Before the switches start it steps at every rising clock, which takes
    // it to the first code in at most four clocks. Reset leaves the ratio
    // alone, because clearing it while a phase gate is still high could close
    // switches of another ratio. It follows the cleared next ratio instead.
    always_ff @(posedge b_idle)
        ratio <= next_ratio;

    // Remember a transfer in ratio 1
    // Only transfers that reach the switches count, so the flag still
    // describes the capacitors after a reset.
    logic unity;
    assign unity = ratio[0] & ~ratio[1];

    always_ff @(posedge b_early)
        after_unity <= unity;

    // Decode the ratio
    logic two_thirds, three_halves, upper;
    assign two_thirds   = ~ratio[0];
    assign three_halves = ratio[1] & ~ratio[2];
    assign upper        = ratio[2];

    // Order phase A of ratio 3/2
    // Ratio 1 leaves each capacitor at vout, and closing S1 and S6 first
    // would then pull b2 to vin - 2 vout. The first phase A after a transfer
    // in ratio 1 therefore closes S7 first.
    logic s1_gate, s7_first;
    assign s1_gate  = a_late | (a_early & ~(three_halves & after_unity));
    assign s7_first = three_halves & a_early & (a_late | after_unity);

    // Order phase A of ratio 1
    // S1 and S2 close before S7 and S9, because ratio 3/2 leaves each
    // capacitor at vout - vin, down to -0.41 V, and a grounded bottom plate
    // would pull its top plate that far below ground.
    logic unity_on;
    assign unity_on = unity & (a_late | b_early);

    // Drive the switches
    assign sw[1]  = s1_gate;
    assign sw[2]  = a_early & ~three_halves;
    assign sw[3]  = a_early & two_thirds;
    assign sw[4]  = a_early & two_thirds;
    assign sw[5]  = b_late | (b_early & unity);
    assign sw[6]  = (b_late & (two_thirds | ratio[3])) | (s1_gate & three_halves);
    assign sw[7]  = (b_early & two_thirds) | sw[9] | s7_first;
    assign sw[8]  = (b_early & unity) | (b_late & ratio[1] & ~ratio[3]);
    assign sw[9]  = unity_on | (a_early & upper);
    assign sw[10] = b_early & ratio[1] & ~ratio[3];
    assign sw[11] = b_early & ratio[1];

    // Select the vmax leg
    // Both legs open for one dead time after each rising clock, when the
    // ratio may change.
    assign sel_vin  = ~active | (~ratio[1] & ~gap);
    assign sel_vout = active & ratio[1] & ~gap;

    // Pick the comparator taps
    assign tap_rising = {ratio[0], ratio[1], ratio[2], ratio[3]};

endmodule
