// Behavioural view of the four-channel macro tia4 for simulation only, the real seq4 with four channel views on one OUT.
`timescale 1ns/1ps

module tia4_view #(
`include "tia_view_parameters.svh"
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] CH,
    input  logic [3:0] RANGE,           // one bit per channel, 0 selects 500 kOhm, 1 selects 3.9 MOhm
    input  logic       SCAN,
    input  logic       DONE,
    input  logic [4:0] TRIM [4],
    output logic       READY,
    output logic [1:0] READY_CH,
    input  real        in_current [4],  // out of each channel's IN (A)
    output real        out_voltage,     // NaN unless exactly one channel drives
    output logic       out_driven
);

    localparam int CHANNELS = 4;

    // SEQUENCER
    logic [CHANNELS-1:0] bias_en, amp_en, sel_lo, sel_hi, amp_ok;

    seq4 sequencer (
        .clk(CLK), .rst_n(RST_N), .en(EN), .ch(CH), .range_hi(RANGE), .scan(SCAN), .done(DONE), .amp_ok(amp_ok),
        .bias_en(bias_en), .amp_en(amp_en), .sel_lo(sel_lo), .sel_hi(sel_hi), .ready(READY), .ready_ch(READY_CH)
    );

    // ANALOG CHANNELS
    real                 voltage [CHANNELS];
    logic [CHANNELS-1:0] driven;
    real                 held_voltage;

    for (genvar index = 0; index < CHANNELS; index++) begin : channel
        real out_voltage;

        tia_macro_view #(
            .LOW_RESISTANCE(LOW_RESISTANCE), .LOW_GATE(LOW_GATE), .LOW_CAPACITANCE(LOW_CAPACITANCE),
            .HIGH_RESISTANCE(HIGH_RESISTANCE), .HIGH_GATE(HIGH_GATE), .HIGH_CAPACITANCE(HIGH_CAPACITANCE),
            .OPEN_LOOP_GAIN(OPEN_LOOP_GAIN), .UNITY_HZ(UNITY_HZ), .OFFSET(OFFSET), .CODE_STEP(CODE_STEP),
            .LEAKAGE(LEAKAGE), .VREF(VREF), .SOURCE_CAPACITANCE(SOURCE_CAPACITANCE),
            .TIME_STEP_NS(TIME_STEP_NS), .RETURN_DELAY_NS(RETURN_DELAY_NS)
        ) analog (
            .bias_en(bias_en[index]), .amp_en(amp_en[index]), .sel_lo(sel_lo[index]), .sel_hi(sel_hi[index]),
            .amp_ok(amp_ok[index]), .trim(TRIM[index]), .in_current(in_current[index]),
            .start_voltage(held_voltage), .out_voltage(out_voltage), .out_driven(driven[index])
        );

        assign voltage[index] = out_voltage;
    end

    // OUT HELD ON THE ADC INPUT
    // The ADC input keeps the OUT of the channel that drove last, which its idle view still holds, and
    // leakage is left out. A view reads start_voltage before its own out_driven rises and makes it the
    // last driver.
    int last_driver = -1;

    for (genvar index = 0; index < CHANNELS; index++) begin : hold
        always @(posedge driven[index]) last_driver = index;
    end

    always @* held_voltage = (last_driver < 0) ? VREF : voltage[last_driver];

    // OUT
    logic conflict;

    adc_bus #(.CHANNELS(CHANNELS)) bus (
        .voltage(voltage), .driven(driven), .net_voltage(out_voltage), .conflict(conflict)
    );

    assign out_driven = |driven;

endmodule
