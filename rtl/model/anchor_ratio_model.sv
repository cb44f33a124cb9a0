// Converter real-number model
`timescale 1ns / 1ps

module anchor_ratio_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    input  real         iload,
    output real         vout,
    output real         input_charge,
    output real         load_energy,
    output logic [11:1] sw,
    output logic [3:0]  tap_rising,
    output int          pulses
);
    import converter_equations::*;

    logic       clk_dead, clk_order, above, sel_vin, sel_vout, gate_ladder, clk_range;
    logic [3:0] code;

    // Blocks
    clock_delay_model delay (.clk(clk), .clk_dead(clk_dead), .clk_order(clk_order));
    regulation_model regulation (.clk(clk), .vout(vout), .above(above));
    range_detector_model range (.clk_range(clk_range), .tap_rising(tap_rising), .vin(vin), .code(code));

    controller control (
        .clk(clk), .clk_dead(clk_dead), .clk_order(clk_order), .rst_n(rst_n), .above(above),
        .code(code), .sw(sw), .sel_vin(sel_vin), .sel_vout(sel_vout),
        .gate_ladder(gate_ladder), .clk_range(clk_range), .tap_rising(tap_rising)
    );

    // Output node and input charge
    // Steady currents are integrated at every clock edge, and each transfer
    // adds its charge when S5 closes for phase B.
    real last_ns;
    initial begin
        vout = INITIAL_OUTPUT;
        input_charge = 0.0;
        load_energy = 0.0;
        pulses = 0;
        last_ns = 0.0;
    end

    task automatic integrate();
        real seconds;
        seconds = ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        load_energy += vout * iload * seconds;
        vout -= (iload + CONTROL_OUT) * seconds / OUTPUT_CAPACITANCE;
        input_charge += control_current_in(vin) * seconds;
    endtask

    always @(clk) integrate();

    always @(posedge sw[5]) begin
        int  index;
        real charge;
        integrate();
        index = ratio_index(tap_rising);
        charge = transfer_charge(index, vin, vout);
        vout += (charge - drive_charge_out(index)) / OUTPUT_CAPACITANCE;
        input_charge += multiplier(index) * charge + bottom_plate_energy(index, vin, vout) / vin
                        + drive_charge_in(index);
        pulses++;
    end

endmodule
