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
    logic       ring_first_n;
    logic       slow_first_n;
    logic       running;
    logic       skip;
    logic [3:0] next_ratio;
    logic [3:0] ratio;

    // Count four clocks
    // The Johnson ring alternates between rising and falling edges and moves
    // one stage every half clock. Reset places it at its first rising edge.
    // The first stage is a kit flip-flop with both outputs, which saves the
    // inverter that the ring needs.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfrbp_1 ring_first (
        .CLK(clk), .D(ring[3]), .RESET_B(rst_n), .Q(ring_first_n), .Q_N(ring[0])
    );
`else
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ring_first_n <= 1'b0;
        else        ring_first_n <= ring[3];
    assign ring[0] = ~ring_first_n;
`endif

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
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfrbp_1 slow_first (
        .CLK(ring[0]), .D(slow[1]), .RESET_B(rst_n), .Q(slow[0]), .Q_N(slow_first_n)
    );
`else
    always_ff @(posedge ring[0] or negedge rst_n)
        if (!rst_n) slow[0] <= 1'b0;
        else        slow[0] <= slow[1];
    assign slow_first_n = ~slow[0];
`endif

    always_ff @(posedge ring[1] or negedge rst_n)
        if (!rst_n) slow[1] <= 1'b0;
        else        slow[1] <= slow[2];

    always_ff @(negedge ring[2] or negedge rst_n)
        if (!rst_n) slow[2] <= 1'b0;
        else        slow[2] <= slow_first_n;

    // Decode the detector strobes
    // The ladder is on during reset and for the first three clocks of every
    // sixteen. The strobe rises at the falling edge of the third.
    assign gate_ladder = ~slow[0] & ~slow[2];
    assign clk_range   = gate_ladder & ring[2] & ~ring[1];

    // Decode the ratio change
    // The next ratio is picked at the falling clock after the strobe, and
    // the ratio takes it at the rising clock that follows. No transfer runs
    // in the half clock between, so the change always starts from phase A.
    logic pick, window;
    assign pick   = ~slow[1] & slow[2] & ~ring[0];
    assign window = ~slow[1] & slow[2] & ~ring[1] & ~ring[3];

    // Sample the comparator at the falling clock
    // In ratio 2/3 the clock after a transfer is skipped. Its phase A charges
    // the output too, and that charge arrives after the comparator has
    // decided, which asked for a second transfer at once.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) skip <= 1'b0;
        else        skip <= above | (~ratio[0] & ~skip);

    // Start at the first request after the load
    // The first phase A waits for the comparator like every later one,
    // because in ratio 2/3 it already delivers charge to the output. A start
    // is allowed only at the last two rising clocks of a ring while slow[1]
    // is high, which is after the ratio has reached the first code.
    logic start_clock;
    assign start_clock = clk & ~skip & slow[1] & ~ring[1];

    always_ff @(posedge start_clock or negedge rst_n)
        if (!rst_n) running <= 1'b0;
        else        running <= 1'b1;

    // Form the phase gates
    // Phase A is closed by the clock after a transfer, and held by skip while
    // transfers are skipped. The window opens every switch for the half
    // clock before the ratio change and recloses phase A in order after it.
    // go and hold take running as of the last falling clock, so the first
    // start's phase A follows no transfer and closes in the order for
    // capacitors left by a phase A, which is what a reset keeps on them.
    logic running_low;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) running_low <= 1'b0;
        else        running_low <= running;

    logic hold, go, a_late, b_early, b_late, gap;
    assign hold    = running_low & skip & ~window;
    assign go      = running_low & ~skip & ~window;
    assign sw[1]   = hold | (running & clk & clk_dead);
    assign a_late  = hold | (running & clk & clk_order);
    assign b_early = go & ~clk & ~clk_dead;
    assign b_late  = go & ~clk & ~clk_order;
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
    // strobe, and holds it at ratio 2/3 from reset to the first code. Until
    // the first start it steps at every falling clock, which takes the ratio
    // to the first code in at most four clocks.
    logic next_clock;
    assign next_clock = clk | gate_ladder | (running & ~pick);

    always_ff @(negedge next_clock or negedge rst_n)
        if (!rst_n) next_ratio <= 4'b0000;
        else begin
            next_ratio[0] <= ratio[1] | target[0];
            next_ratio[1] <= ratio[2] | (ratio[0] & target[1]);
            next_ratio[2] <= ratio[3] | (ratio[1] & target[2]);
            next_ratio[3] <= ratio[2] & target[3];
        end

    // Follow the next ratio at the rising clock
    // Reset leaves the ratio alone, because clearing it while a phase gate
    // is still high could close switches of another ratio. It follows the
    // cleared next ratio instead.
    always_ff @(posedge clk)
        ratio <= next_ratio;

    // Decode the ratio
    logic two_thirds, unity, three_halves;
    assign two_thirds   = ~ratio[0];
    assign unity        = ratio[0] & ~ratio[1];
    assign three_halves = ratio[1] & ~ratio[2];

    // Order phase A of ratio 3/2
    // Phase B of 3/2 leaves each capacitor at vout - vin, down to -0.41 V,
    // so after a transfer S7 waits for S1 and S6. After a ratio change, and
    // at the first start after reset, the capacitors hold a phase A charge,
    // and S1 and S7 close first, so that S6 only joins two plates that are
    // already tied to the rails.
    logic s6_gate, s7_gate;
    assign s6_gate = go ? sw[1] : a_late;
    assign s7_gate = go ? a_late : sw[1];

    // Order phase A of ratio 1
    // S1 and S2 close before S7 and S9, because ratio 3/2 leaves each
    // capacitor at vout - vin, down to -0.41 V, and a grounded bottom plate
    // would pull its top plate that far below ground.
    logic unity_on;
    assign unity_on = unity & (a_late | b_early);

    // Drive the switches
    // Phase A of ratio 2/3 closes the top plates first. Ratio 1 leaves each
    // capacitor at vin, and S3 and S4 first would lift the top plates to
    // vout + vin.
    assign sw[2]  = sw[1] & ~three_halves;
    assign sw[3]  = a_late & two_thirds;
    assign sw[4]  = a_late & two_thirds;
    assign sw[5]  = b_late | (b_early & unity);
    assign sw[6]  = (b_late & (two_thirds | ratio[3])) | (s6_gate & three_halves);
    assign sw[7]  = (b_early & two_thirds) | sw[9] | (s7_gate & three_halves);
    assign sw[8]  = (b_early & unity) | (b_late & ratio[1] & ~ratio[3]);
    assign sw[9]  = unity_on | (sw[1] & ratio[2]);
    assign sw[10] = b_early & ratio[1] & ~ratio[3];
    assign sw[11] = b_early & ratio[1];

    // Select the vmax leg
    // Both legs open for one dead time after each rising clock, when the
    // ratio may change.
    assign sel_vin  = ~rst_n | (~ratio[1] & ~gap);
    assign sel_vout = rst_n & ratio[1] & ~gap;

    // Pick the comparator taps
    assign tap_rising = {ratio[0], ratio[1], ratio[2], ratio[3]};

endmodule
