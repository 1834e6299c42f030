// Reset test of the sequencer with unknown and undriven inputs.
`timescale 1ns/1ps

module reset_tb;

    localparam int PERIOD_NS = 1000;

    logic clk;
    logic rst_n;

    // INPUTS LEFT UNKNOWN
    logic en_x, range_x, amp_ok_x;
    logic [4:0] outputs_x;

    seq dut_x (
        .clk(clk), .rst_n(rst_n), .en(en_x), .range_hi(range_x), .amp_ok(amp_ok_x),
        .bias_en(outputs_x[0]), .amp_en(outputs_x[1]), .sel_lo(outputs_x[2]), .sel_hi(outputs_x[3]),
        .ready(outputs_x[4])
    );

    // INPUTS LEFT UNDRIVEN
    logic en_drive = 1'bz;
    wire  en_z, range_z, amp_ok_z;
    logic [4:0] outputs_z;
    assign en_z = en_drive;

    seq dut_z (
        .clk(clk), .rst_n(rst_n), .en(en_z), .range_hi(range_z), .amp_ok(amp_ok_z),
        .bias_en(outputs_z[0]), .amp_en(outputs_z[1]), .sel_lo(outputs_z[2]), .sel_hi(outputs_z[3]),
        .ready(outputs_z[4])
    );

    int checked = 0;
    int unknown = 0;

    task automatic sample(input string phase);
        for (int index = 0; index < 5; index++) begin
            checked += 2;
            if (outputs_x[index] !== 1'b0 && outputs_x[index] !== 1'b1) begin
                unknown++;
                $display("unknown output %0d of dut_x %s: %b", index, phase, outputs_x[index]);
            end
            if (outputs_z[index] !== 1'b0 && outputs_z[index] !== 1'b1) begin
                unknown++;
                $display("unknown output %0d of dut_z %s: %b", index, phase, outputs_z[index]);
            end
        end
    endtask

    // RST_N leaves X while the clock is still unknown
    initial begin
        #10 rst_n = 1'b0;
        #1 sample("in reset, clock unknown");

        #100 clk = 1'b0;
        repeat (3) @(posedge clk);
        #1 sample("in reset, clock running");

        // EN low keeps the state machine in OFF while RANGE and amp_ok stay unknown
        en_x = 1'b0;
        en_drive = 1'b0;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 sample("released with EN low");

        $display("outputs_checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    always #(PERIOD_NS / 2) if (clk !== 1'bx) clk = ~clk;

endmodule
