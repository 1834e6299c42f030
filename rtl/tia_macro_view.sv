// Behavioural view of the analog channel macro tia, run by its sequencer's enables, for simulation only.
`timescale 1ns/1ps

module tia_macro_view #(
`include "tia_view_parameters.svh"
) (
    input  logic       bias_en,
    input  logic       amp_en,
    input  logic       sel_lo,
    input  logic       sel_hi,
    output logic       amp_ok,
    input  logic [4:0] trim,
    input  real        in_current,     // out of IN (A)
    input  real        start_voltage,  // OUT on the net as the output stage turns on (V)
    output real        out_voltage,    // holds its last value while out_driven is low
    output logic       out_driven = 1'b0
);

    localparam int  MIDDLE_CODE = 16;
    localparam real PI          = 3.141592653589793;

    // VDD is taken as good, so the detector passes amp_en whenever the bias runs.
    assign #(RETURN_DELAY_NS) amp_ok = amp_en & bias_en;

    // CLOSED LOOP
    // OUT follows 1 / D(s) of okasense.model.denominator towards VREF + offset + I Z, with Z the closed
    // branches in parallel. The state is OUT and its slope, stepped by the trapezoidal rule.
    real        slope = 0.0;       // dOUT/dt (V/s)
    real        target = VREF;     // settled OUT of the running interval
    real        natural = 0.0;     // rad/s
    real        damping = 0.0;
    real        updated_ns = 0.0;  // time of the last step
    logic [1:0] gates = 2'b00;     // sel_hi and sel_lo of the running interval

    initial out_voltage = VREF;

    task automatic integrate(input real step);
        real error, first, second, determinant;

        error       = out_voltage - target;
        first       = error + 0.5 * step * slope;
        second      = slope - 0.5 * step * natural * (natural * error + 2.0 * damping * slope);
        determinant = 1.0 + step * damping * natural + 0.25 * step * step * natural * natural;
        error       = (first * (1.0 + step * damping * natural) + 0.5 * step * second) / determinant;
        slope       = (second - 0.5 * step * natural * natural * first) / determinant;
        out_voltage = target + error;
    endtask

    // Takes the pins for the interval that starts now.
    task automatic sample_pins();
        real conductance, capacitance, resistance, unity;

        if (amp_en !== 1'b1) begin
            out_driven = 1'b0;
            return;
        end

        // The loop starts from rest at the level on the net, as okasense.model.wake and channel_switch
        // take it.
        if (!out_driven) begin
            out_voltage = start_voltage;
            slope       = 0.0;
            out_driven  = 1'b1;
        end

        // Every gate change restarts the loop from rest at the present OUT, as the model's wake and
        // range change do. The circuit keeps the slope, which is 2 pi UNITY_HZ (VREF - V(IN)), and that
        // moves the settling after a change into 500 kOhm by up to about 0.3 us at tt and slow.
        if ({sel_hi, sel_lo} !== gates) begin
            gates = {sel_hi, sel_lo};
            slope = 0.0;
        end

        conductance = 0.0;
        capacitance = 0.0;
        if (sel_lo === 1'b1) begin
            conductance += 1.0 / (LOW_RESISTANCE + LOW_GATE);
            capacitance += LOW_CAPACITANCE;
        end
        if (sel_hi === 1'b1) begin
            conductance += 1.0 / (HIGH_RESISTANCE + HIGH_GATE);
            capacitance += HIGH_CAPACITANCE;
        end

        // OUT holds with both gates open, which the sequencer never does with amp_en high
        if (conductance == 0.0) begin
            target  = out_voltage;
            natural = 0.0;
            damping = 0.0;
            return;
        end

        resistance = 1.0 / conductance;
        target  = VREF + OFFSET + (int'(trim) - MIDDLE_CODE) * CODE_STEP
                + (in_current + LEAKAGE) * resistance * OPEN_LOOP_GAIN / (1.0 + OPEN_LOOP_GAIN);
        unity   = 2.0 * PI * UNITY_HZ;
        natural = $sqrt(unity / (resistance * (capacitance + SOURCE_CAPACITANCE)));
        damping = 0.5 * natural * (resistance * capacitance + 1.0 / unity);
    endtask

    task automatic advance();
        if (out_driven) integrate(($realtime - updated_ns) * 1e-9);
        updated_ns = $realtime;
        sample_pins();
    endtask

    // STEPS
    // A pin change ends the running step early, so a gate change takes effect at its own time and not
    // on the step grid. Two calls at one time leave the same state in either order.
    always #(TIME_STEP_NS) advance();

    always @(amp_en, sel_lo, sel_hi, trim, in_current) advance();

endmodule
