// Model runs: efficiency point and supercapacitor discharge
`timescale 1ns / 1ps

module model_tb;
    import converter_equations::*;

    localparam real PERIOD_NS = 1e9 / CLOCK_FREQUENCY;

    // Supercapacitor and load
    localparam real SUPERCAP = 0.1;
    localparam real SERIES_RESISTANCE = 10.0;
    localparam real START_INPUT = 3.5;
    localparam real END_INPUT = 0.8;
    localparam real LOAD = 20e-6;
    localparam real WINDOW_LOW = 1.69;

    // Linear regulator compared with
    localparam real DROPOUT_INPUT = 1.9;

    // Discharge steps
    // The supercapacitor falls 10 mV a step. Each step runs the converter for
    // 1024 clocks at that input, and lasts as long as 10 mV of the
    // supercapacitor's charge feeds the mean input current of those clocks.
    localparam real STEP = 0.01;
    localparam int  STEP_CLOCKS = 1024;
    localparam int  SETTLE_CLOCKS = 120;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin, iload, vout, input_charge, load_energy;
    logic [11:1] sw;
    logic [3:0]  tap_rising;
    int          pulses;

    anchor_ratio_model dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .iload(iload), .vout(vout),
        .input_charge(input_charge), .load_energy(load_energy), .sw(sw),
        .tap_rising(tap_rising), .pulses(pulses)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Output means over a run of clocks
    real vout_sum, vout_low;
    int  vout_count;
    always @(posedge clk) begin
        vout_sum += vout;
        vout_count++;
        if (vout < vout_low) vout_low = vout;
    end

    // Run some clocks and return the efficiency and mean input current
    task automatic run_clocks(input int clocks, output real efficiency, output real input_current,
                              output real vout_mean);
        real charge_start, energy_start, vout_start, seconds, output_energy;
        charge_start = input_charge;
        energy_start = load_energy;
        vout_start = vout;
        vout_sum = 0.0;
        vout_count = 0;
        vout_low = 10.0;
        repeat (clocks) @(posedge clk);
        seconds = clocks / CLOCK_FREQUENCY;
        output_energy = load_energy - energy_start
                        + 0.5 * OUTPUT_CAPACITANCE * (vout * vout - vout_start * vout_start);
        input_current = (input_charge - charge_start) / seconds;
        efficiency = 100.0 * output_energy / (vin * (input_charge - charge_start));
        vout_mean = vout_sum / vout_count;
    endtask

    // Release reset a few clocks in
    task automatic start(input real input_voltage, input real load);
        vin = input_voltage;
        iload = load;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
    endtask

    // Efficiency at a fixed input
    task automatic efficiency_point(input real input_voltage);
        real efficiency, input_current, vout_mean;
        start(input_voltage, LOAD);
        repeat (SETTLE_CLOCKS) @(posedge clk);
        run_clocks(2 * STEP_CLOCKS, efficiency, input_current, vout_mean);
        $display("efficiency at %.2f V: %.2f %% (ratio index %0d, output mean %.4f V, %0d pulses)",
                 vin, efficiency, ratio_index(tap_rising), vout_mean, pulses);
        $display("efficiency_pct = %.3f", efficiency);
        $display("vout_mean = %.4f", vout_mean);
    endtask

    // Discharge the supercapacitor at the load current
    task automatic discharge(input string file_name);
        int  file;
        real supercap_voltage, seconds, efficiency, input_current, vout_mean, converter_seconds;
        real regulator_seconds;
        file = $fopen(file_name, "w");
        if (file == 0) $fatal(1, "cannot write %s", file_name);
        $fdisplay(file, "time_s,vin_v,vout_v,input_current_a,efficiency_pct,ratio");

        supercap_voltage = START_INPUT;
        seconds = 0.0;
        start(START_INPUT, LOAD);
        repeat (SETTLE_CLOCKS) @(posedge clk);
        input_current = 0.0;
        vout_mean = vout;
        while (supercap_voltage > END_INPUT && vout_mean >= WINDOW_LOW) begin
            vin = supercap_voltage - SERIES_RESISTANCE * input_current;
            run_clocks(STEP_CLOCKS, efficiency, input_current, vout_mean);
            if (input_current <= 0.0) $fatal(1, "no input current at %.3f V", vin);
            $fdisplay(file, "%.6g,%.4f,%.4f,%.6g,%.3f,%0d", seconds, vin, vout_mean, input_current,
                      efficiency, ratio_index(tap_rising));
            seconds += SUPERCAP * STEP / input_current;
            supercap_voltage -= STEP;
        end
        $fclose(file);

        converter_seconds = seconds;
        regulator_seconds = SUPERCAP * (START_INPUT - DROPOUT_INPUT - SERIES_RESISTANCE * LOAD) / LOAD;
        $display("discharge ended at %.3f V with the output mean at %.4f V after %.1f s",
                 supercap_voltage, vout_mean, converter_seconds);
        $display("linear regulator with %.1f V dropout: %.1f s", DROPOUT_INPUT, regulator_seconds);
        $display("runtime_ratio = %.4f", converter_seconds / regulator_seconds);
    endtask

    initial begin
        string mode, file_name;
        real input_voltage;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "give +mode=efficiency or +mode=discharge");
        if (mode == "efficiency") begin
            if (!$value$plusargs("vin=%f", input_voltage)) $fatal(1, "give +vin=VOLTS");
            efficiency_point(input_voltage);
        end else if (mode == "discharge") begin
            if (!$value$plusargs("csv=%s", file_name)) $fatal(1, "give +csv=FILE");
            discharge(file_name);
        end else
            $fatal(1, "unknown mode %s", mode);
        $finish;
    end

endmodule
