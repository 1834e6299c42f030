// The four-channel view with each channel's current and trim code in a block of its own, for the cocotb bench.
`timescale 1ns/1ps

module view4_bench #(
    parameter real LOW_RESISTANCE   = 499436.0,
    parameter real LOW_GATE         = 551.0,
    parameter real LOW_CAPACITANCE  = 1.68467e-12,
    parameter real HIGH_RESISTANCE  = 3896910.0,
    parameter real HIGH_GATE        = 3120.0,
    parameter real HIGH_CAPACITANCE = 5.2795e-13,
    parameter real OPEN_LOOP_GAIN   = 639200.0,
    parameter real UNITY_HZ         = 4951990.0,
    parameter real OFFSET           = 450.885e-6,
    parameter real CODE_STEP        = 905.899e-6,
    parameter real LEAKAGE          = 0.512123e-12
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] CH,
    input  logic [3:0] RANGE,
    input  logic       SCAN,
    input  logic       DONE,
    output logic       READY,
    output logic [1:0] READY_CH,
    output real        out_voltage,
    output logic       out_driven,
    output logic [3:0] driven,      // out_driven of each channel view
    output logic       conflict
);

    localparam int CHANNELS = 4;

    real        in_current [CHANNELS];
    logic [4:0] trim [CHANNELS];

    // CHANNEL PINS
    // cocotb writes a real by name, not as a word of an array.
    for (genvar index = 0; index < CHANNELS; index++) begin : channel
        real        current = 0.0;
        logic [4:0] code = 5'd16;

        assign in_current[index] = current;
        assign trim[index]       = code;
    end

    // MACRO
    tia4_view #(
        .LOW_RESISTANCE(LOW_RESISTANCE), .LOW_GATE(LOW_GATE), .LOW_CAPACITANCE(LOW_CAPACITANCE),
        .HIGH_RESISTANCE(HIGH_RESISTANCE), .HIGH_GATE(HIGH_GATE), .HIGH_CAPACITANCE(HIGH_CAPACITANCE),
        .OPEN_LOOP_GAIN(OPEN_LOOP_GAIN), .UNITY_HZ(UNITY_HZ), .OFFSET(OFFSET), .CODE_STEP(CODE_STEP),
        .LEAKAGE(LEAKAGE)
    ) view (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .CH(CH), .RANGE(RANGE), .SCAN(SCAN), .DONE(DONE), .TRIM(trim),
        .READY(READY), .READY_CH(READY_CH), .in_current(in_current), .out_voltage(out_voltage),
        .out_driven(out_driven)
    );

    assign driven   = view.driven;
    assign conflict = view.conflict;

endmodule
