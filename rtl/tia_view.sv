// Behavioural view of the okasense_tia channel for simulation only, the real sequencer with the analog part as equations.
`timescale 1ns/1ps

module tia_view #(
    // FEEDBACK BRANCHES
    parameter real LOW_RESISTANCE     = 499436.0,     // 500 kOhm replica resistor (Ohm)
    parameter real LOW_GATE           = 551.0,        // gate on-resistance with IN at VREF (Ohm)
    parameter real LOW_CAPACITANCE    = 1.68467e-12,  // F
    parameter real HIGH_RESISTANCE    = 3896910.0,
    parameter real HIGH_GATE          = 3120.0,
    parameter real HIGH_CAPACITANCE   = 5.2795e-13,

    // OP-AMP
    parameter real OPEN_LOOP_GAIN     = 639200.0,
    parameter real UNITY_HZ           = 4951990.0,
    parameter real OFFSET             = 450.885e-6,   // input offset at the middle code (V)
    parameter real CODE_STEP          = 905.899e-6,   // input offset per trim code (V)
    parameter real LEAKAGE            = 0.512123e-12, // drawn from IN by the bank (A)
    parameter real VREF               = 0.2,
    parameter real SOURCE_CAPACITANCE = 10e-12,       // sense mirror at IN

    // SIMULATION
    parameter real TIME_STEP_NS       = 10.0,
    parameter real RETURN_DELAY_NS    = 20.0          // amp_en through the shifters back to amp_ok
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       RANGE,        // 0 selects 500 kOhm, 1 selects 3.9 MOhm
    input  logic [4:0] TRIM,
    output logic       READY,
    input  real        in_current,   // out of IN (A)
    output real        out_voltage,  // holds its last value while out_driven is low
    output logic       out_driven
);

    // SEQUENCER
    logic bias_en, amp_en, sel_lo, sel_hi, amp_ok;

    seq sequencer (
        .clk(CLK), .rst_n(RST_N), .en(EN), .range_hi(RANGE), .amp_ok(amp_ok),
        .bias_en(bias_en), .amp_en(amp_en), .sel_lo(sel_lo), .sel_hi(sel_hi), .ready(READY)
    );

    // ANALOG CHANNEL
    // A lone channel always wakes from VREF, as okasense.model.wake takes it, whatever it left on OUT.
    tia_macro_view #(
        .LOW_RESISTANCE(LOW_RESISTANCE), .LOW_GATE(LOW_GATE), .LOW_CAPACITANCE(LOW_CAPACITANCE),
        .HIGH_RESISTANCE(HIGH_RESISTANCE), .HIGH_GATE(HIGH_GATE), .HIGH_CAPACITANCE(HIGH_CAPACITANCE),
        .OPEN_LOOP_GAIN(OPEN_LOOP_GAIN), .UNITY_HZ(UNITY_HZ), .OFFSET(OFFSET), .CODE_STEP(CODE_STEP),
        .LEAKAGE(LEAKAGE), .VREF(VREF), .SOURCE_CAPACITANCE(SOURCE_CAPACITANCE), .TIME_STEP_NS(TIME_STEP_NS),
        .RETURN_DELAY_NS(RETURN_DELAY_NS)
    ) analog (
        .bias_en(bias_en), .amp_en(amp_en), .sel_lo(sel_lo), .sel_hi(sel_hi), .amp_ok(amp_ok), .trim(TRIM),
        .in_current(in_current), .start_voltage(VREF), .out_voltage(out_voltage), .out_driven(out_driven)
    );

endmodule
