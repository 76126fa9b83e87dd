module jamdel_sequencer (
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
    output logic        amplify
);

    // The row lines are decoded from registers rather than registered one by one.
    // The row offset changes only on the edge into phase 62, when the select, write and reset
    // enables are low on both sides of the edge, so a decoder glitch never reaches a row line.
    // The configuration inputs must be held while the sequencer runs.

    logic        running;
    logic [11:0] frame_clock;
    logic        reading;
    logic [4:0]  offset;
    logic        select_on;
    logic        write_on;
    logic        reset_on;

    logic [11:0] next_clock;
    logic [5:0]  next_phase;
    logic        next_reading;
    logic [4:0]  next_offset;
    logic [4:0]  span;
    logic [4:0]  row;
    logic [31:0] window;

    // next clock of the frame
    // The counter is 12 bits wide, so a frame length of 0 runs 4096 clocks.
    always_comb begin
        if (!running || frame_clock + 12'd1 == frame_clocks)
            next_clock = '0;
        else
            next_clock = frame_clock + 12'd1;
    end

    assign next_phase = next_clock[5:0];
    assign span       = last_row - first_row;

    // row of the next clock, as an offset from the first row
    // A frame shorter than its window cuts a slot, and its last edge then moves the offset while
    // a row line is on.
    always_comb begin
        next_reading = reading;
        next_offset  = offset;
        if (next_clock == '0) begin
            next_reading = 1'b1;
            next_offset  = '0;
        end else if (reading && next_phase == 6'd62) begin
            next_reading = offset != span;
            next_offset  = offset == span ? 5'd0 : offset + 5'd1;
        end
    end

    // rows held out of reset
    // A window whose first row is above its last row wraps from row 31 to row 0.
    always_comb begin
        for (int r = 0; r < 32; r++) begin
            if (first_row <= last_row)
                window[r] = r >= first_row && !(r > last_row);
            else
                window[r] = r >= first_row || !(r > last_row);
        end
    end

    // state and phases
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running     <= 1'b0;
            frame_clock <= '0;
            reading     <= 1'b0;
            offset      <= '0;
            select_on   <= 1'b0;
            write_on    <= 1'b0;
            reset_on    <= 1'b0;
            autozero    <= 1'b0;
            writeback   <= 1'b0;
            restore     <= 1'b0;
            amplify     <= 1'b0;
        end else begin
            running     <= 1'b1;
            frame_clock <= next_clock;
            reading     <= next_reading;
            offset      <= next_offset;
            select_on   <= next_reading && next_phase <= 6'd60;
            write_on    <= next_reading && next_phase >= 6'd13 && next_phase <= 6'd26;
            reset_on    <= next_reading && next_phase >= 6'd33 && next_phase <= 6'd36;
            autozero    <= next_reading && next_phase >= 6'd4 && next_phase <= 6'd11;
            writeback   <= next_reading && next_phase >= 6'd13 && next_phase <= 6'd27;
            restore     <= next_reading && next_phase >= 6'd29 && next_phase <= 6'd30;
            amplify     <= next_reading && next_phase >= 6'd31 && next_phase <= 6'd58;
        end
    end

    // row lines
    assign row = first_row + offset;

    always_comb begin
        for (int r = 0; r < 32; r++) begin
            select[r]  = select_on && row == r;
            write[r]   = write_on && row == r;
            write_n[r] = !(write_on && row == r);
            rst_n[r]   = running && window[r] && !(reset_on && row == r);
        end
    end

endmodule
