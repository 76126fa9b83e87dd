`timescale 1ns / 1ps

// The Icarus shim of d_cosim carries at most 32 bits in a port, so the lines come out in five ports.
// write_n is sent inverted, so that every output is 0 in reset and matches the shim's start value.
module jamdel_sequencer_cosim (
    input  logic [1:0]  controls,
    output logic [31:0] rst_n_out,
    output logic [31:0] select_out,
    output logic [31:0] write_out,
    output logic [31:0] write_n_bar,
    output logic [3:0]  phases_out
);

    logic [4:0]  first_row    = 5'd0;
    logic [4:0]  last_row     = 5'd31;
    logic [11:0] frame_clocks = 12'd2048;

    logic [31:0] rst_n;
    logic [31:0] select;
    logic [31:0] write;
    logic [31:0] write_n;
    logic        autozero;
    logic        writeback;
    logic        restore;
    logic        amplify;

    // configuration
    initial begin
        int value;

        if ($value$plusargs("first_row=%d", value))
            first_row = value;
        if ($value$plusargs("last_row=%d", value))
            last_row = value;
        if ($value$plusargs("frame_clocks=%d", value))
            frame_clocks = value;
        $display("jamdel_sequencer_cosim: rows %0d to %0d, %0d clocks a frame", first_row, last_row, frame_clocks);
    end

    // clock
    // Every edge of the 2.048 MHz bench clock gives one rising edge of clock, so ngspice resolves
    // half as many analog clock edges. The pulse has no width, and the registers sample at its rise.
    logic clock = 1'b0;

    always @(controls[0]) begin
        clock = 1'b1;
        #0 clock = 1'b0;
    end

    jamdel_sequencer sequencer (
        .clk          (clock),
        .reset_n      (controls[1]),
        .first_row    (first_row),
        .last_row     (last_row),
        .frame_clocks (frame_clocks),
        .rst_n        (rst_n),
        .select       (select),
        .write        (write),
        .write_n      (write_n),
        .autozero     (autozero),
        .writeback    (writeback),
        .restore      (restore),
        .amplify      (amplify)
    );

    assign rst_n_out   = rst_n;
    assign select_out  = select;
    assign write_out   = write;
    assign write_n_bar = ~write_n;
    assign phases_out  = {autozero, writeback, restore, amplify};

endmodule
