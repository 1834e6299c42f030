// Scalar-port wrapper that lets ngspice's d_cosim run seq4 in Icarus.
`timescale 1ns/1ps

module seq4_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ch0,
    input  logic ch1,
    input  logic range0,
    input  logic range1,
    input  logic range2,
    input  logic range3,
    input  logic scan,
    input  logic done,
    input  logic ok0,
    input  logic ok1,
    input  logic ok2,
    input  logic ok3,
    output logic bias0,
    output logic bias1,
    output logic bias2,
    output logic bias3,
    output logic amp0,
    output logic amp1,
    output logic amp2,
    output logic amp3,
    output logic lo0,
    output logic lo1,
    output logic lo2,
    output logic lo3,
    output logic hi0,
    output logic hi1,
    output logic hi2,
    output logic hi3,
    output logic ready,
    output logic ready_ch0,
    output logic ready_ch1
);

    seq4 sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .ch       ({ch1, ch0}),
        .range_hi ({range3, range2, range1, range0}),
        .scan     (scan),
        .done     (done),
        .amp_ok   ({ok3, ok2, ok1, ok0}),
        .bias_en  ({bias3, bias2, bias1, bias0}),
        .amp_en   ({amp3, amp2, amp1, amp0}),
        .sel_lo   ({lo3, lo2, lo1, lo0}),
        .sel_hi   ({hi3, hi2, hi1, hi0}),
        .ready    (ready),
        .ready_ch ({ready_ch1, ready_ch0})
    );

endmodule
