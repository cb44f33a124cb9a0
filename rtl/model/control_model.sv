// Regulation, range detector and clock delay models
`timescale 1ns / 1ps

// Clock taps delayed by the dead time and the ordering step
module clock_delay_model (
    input  logic clk,
    output logic clk_dead,
    output logic clk_order
);
    import converter_equations::*;

    always @(clk) clk_dead <= #(DEAD_NS) clk;
    always @(clk) clk_order <= #(DEAD_NS + ORDER_NS) clk;

endmodule

// Comparator on one third of the output, decided at the rising clock
module regulation_model (
    input  logic clk,
    input  real  vout,
    output logic above
);
    import converter_equations::*;

    initial above = 1'b0;
    always @(posedge clk) above <= vout > TRIP_LEVEL;

endmodule

// Four comparators on the ladder, sampled at the strobe
// Each comparator reads its rising tap when the controller asks for it,
// else its falling tap, which gives the hysteresis.
module range_detector_model (
    input  logic       clk_range,
    input  logic [3:0] tap_rising,
    input  real        vin,
    output logic [3:0] code
);
    import converter_equations::*;

    initial code = 4'b0000;
    always @(posedge clk_range)
        for (int k = 0; k < 4; k++)
            code[k] <= vin > threshold(k, tap_rising[k]);

endmodule
