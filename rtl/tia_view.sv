// Behavioural view of the okasense_tia channel for simulation only, the real sequencer with the analog part as equations.
`timescale 1ns/1ps

module tia_view #(
`include "tia_view_parameters.svh"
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
