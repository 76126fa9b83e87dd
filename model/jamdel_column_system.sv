`timescale 1ns / 1fs

module jamdel_column_system (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [4:0]  first_row,
    input  logic [4:0]  last_row,
    input  logic [11:0] frame_clocks,
    output logic [31:0] rst_n,
    output logic [31:0] select,
    output logic [31:0] write,
    output logic [31:0] write_n,
    output logic        autozero,
    output logic        writeback,
    output logic        restore,
    output logic        amplify,
    output real         out,
    output real         lineout1,
    output real         lineout2,
    output real         wline
);

    jamdel_sequencer sequencer (
        .clk          (clk),
        .reset_n      (reset_n),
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

    jamdel_column_model model (
        .rst_n     (rst_n),
        .select    (select),
        .write     (write),
        .write_n   (write_n),
        .autozero  (autozero),
        .writeback (writeback),
        .restore   (restore),
        .amplify   (amplify),
        .out       (out),
        .lineout1  (lineout1),
        .lineout2  (lineout2),
        .wline     (wline)
    );

endmodule
