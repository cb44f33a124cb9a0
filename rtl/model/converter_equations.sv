// Converter equations

package converter_equations;

    // Parameters of the corner, written by benches/model.py
    `include "model_parameters.svh"

    localparam int RATIOS = 5;
    localparam real TOTAL_CAPACITANCE = FLYING_CAPACITANCE * 2.0;

    // Per-ratio and per-tap parameters by index
    function automatic real kc(input int index);
        case (index)
            0: return KC_0;
            1: return KC_1;
            2: return KC_2;
            3: return KC_3;
            default: return KC_4;
        endcase
    endfunction

    function automatic real drive_charge_out(input int index);
        case (index)
            0: return DRIVE_CHARGE_OUT_0;
            1: return DRIVE_CHARGE_OUT_1;
            2: return DRIVE_CHARGE_OUT_2;
            3: return DRIVE_CHARGE_OUT_3;
            default: return DRIVE_CHARGE_OUT_4;
        endcase
    endfunction

    function automatic real drive_charge_in(input int index);
        case (index)
            0: return DRIVE_CHARGE_IN_0;
            1: return DRIVE_CHARGE_IN_1;
            2: return DRIVE_CHARGE_IN_2;
            3: return DRIVE_CHARGE_IN_3;
            default: return DRIVE_CHARGE_IN_4;
        endcase
    endfunction

    function automatic real threshold(input int tap, input logic rising);
        case (tap)
            0: return rising ? THRESHOLD_RISING_0 : THRESHOLD_FALLING_0;
            1: return rising ? THRESHOLD_RISING_1 : THRESHOLD_FALLING_1;
            2: return rising ? THRESHOLD_RISING_2 : THRESHOLD_FALLING_2;
            default: return rising ? THRESHOLD_RISING_3 : THRESHOLD_FALLING_3;
        endcase
    endfunction

    // Ratio by index: 2/3, 1, 3/2, 2, 3
    function automatic real multiplier(input int index);
        case (index)
            0:       return 2.0 / 3.0;
            1:       return 1.0;
            2:       return 1.5;
            3:       return 2.0;
            default: return 3.0;
        endcase
    endfunction

    // Index from the comparator taps, which the controller sets from its ratio register
    function automatic int ratio_index(input logic [3:0] tap_rising);
        return int'(tap_rising[0]) + int'(tap_rising[1]) + int'(tap_rising[2]) + int'(tap_rising[3]);
    endfunction

    // Output resistance, Rout = Kc / (Ctot fs)
    function automatic real output_resistance(input int index);
        return kc(index) / (TOTAL_CAPACITANCE * CLOCK_FREQUENCY);
    endfunction

    // Charge of one transfer into the output, (M vin - vout) / (Rout fs)
    // Each pulse follows a phase A long enough for the capacitors to settle,
    // so one pulse moves what one clock period moves at full rate.
    function automatic real transfer_charge(input int index, input real vin, input real vout);
        return (multiplier(index) * vin - vout) / (output_resistance(index) * CLOCK_FREQUENCY);
    endfunction

    // Bottom plate swings of b1 and b2 between the phases
    function automatic real bottom_plate_energy(input int index, input real vin, input real vout);
        real swing1, swing2;
        case (index)
            0:       begin swing1 = vout / 2.0; swing2 = vout;      end
            1:       begin swing1 = 0.0;        swing2 = 0.0;       end
            2:       begin swing1 = vin / 2.0;  swing2 = vin;       end
            3:       begin swing1 = vin;        swing2 = vin;       end
            default: begin swing1 = vin;        swing2 = 2.0 * vin; end
        endcase
        return BOTTOM_PLATE_RATIO * FLYING_CAPACITANCE * (swing1 * swing1 + swing2 * swing2);
    endfunction

    // Control overhead, linear in the input because of the ladder
    function automatic real control_current_in(input real vin);
        return CONTROL_IN_AT_ZERO + CONTROL_IN_SLOPE * vin;
    endfunction

endpackage
