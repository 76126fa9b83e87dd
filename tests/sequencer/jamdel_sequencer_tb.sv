`timescale 1ns / 1ps

module jamdel_sequencer_tb;

    localparam real HALF_PERIOD = 122.0703125;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic [4:0]  first_row = 5'd0;
    logic [4:0]  last_row = 5'd1;
    logic [11:0] frame_clocks = 12'd214;

    logic [31:0] rst_n;
    logic [31:0] select;
    logic [31:0] write;
    logic [31:0] write_n;
    logic        autozero;
    logic        writeback;
    logic        restore;
    logic        amplify;

    int failures = 0;
    int unknown_outputs = 0;

    jamdel_sequencer dut (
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

    always #(HALF_PERIOD) clk = ~clk;

    function automatic logic [131:0] outputs();
        return {rst_n, select, write, write_n, autozero, writeback, restore, amplify};
    endfunction

    // expected outputs during clock k of the frame
    function automatic logic [131:0] expected(int k);
        int          phase = k % 64;
        int          slot = k / 64;
        int          rows = (last_row - first_row + 32) % 32 + 1;
        bit          reading = slot < rows;
        logic [31:0] row_hot = reading ? 32'd1 << ((first_row + slot) % 32) : '0;
        logic [31:0] window = '0;
        logic [31:0] row_write;

        for (int r = 0; r < 32; r++)
            window[r] = (r - first_row + 32) % 32 < rows;
        row_write = phase >= 13 && phase <= 26 ? row_hot : '0;
        return {window & ~(phase >= 33 && phase <= 36 ? row_hot : '0),
                phase <= 60 ? row_hot : 32'd0,
                row_write,
                ~row_write,
                reading && phase >= 4 && phase <= 11,
                reading && phase >= 13 && phase <= 27,
                reading && phase >= 29 && phase <= 30,
                reading && phase >= 31 && phase <= 58};
    endfunction

    function automatic logic [131:0] reset_levels();
        return {32'd0, 32'd0, 32'd0, ~32'd0, 4'd0};
    endfunction

    task automatic compare(logic [131:0] want, string where);
        logic [131:0] seen = outputs();

        if ($isunknown(seen)) begin
            unknown_outputs++;
            $display("unknown output %s: %h", where, seen);
        end else if (seen !== want) begin
            failures++;
            if (failures <= 20)
                $display("mismatch %s: seen %h, expected %h", where, seen, want);
        end
    endtask

    // two frames from reset, clock by clock
    task automatic run_frames(int first, int last, int frames);
        int released[32];
        logic [31:0] previous_rst_n;
        logic [31:0] previous_write;
        string where;

        first_row = first;
        last_row = last;
        frame_clocks = frames;
        reset_n = 1'b0;
        #(3 * HALF_PERIOD);
        compare(reset_levels(), $sformatf("in reset, rows %0d to %0d", first, last));

        @(negedge clk);
        reset_n = 1'b1;
        previous_rst_n = rst_n;
        previous_write = write;
        for (int r = 0; r < 32; r++)
            released[r] = -1;

        for (int k = 0; k < 2 * frames; k++) begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
            where = $sformatf("at clock %0d, rows %0d to %0d, %0d clocks", k, first, last, frames);
            compare(expected(k % frames), where);

            // integration from reset release to the fall of write
            for (int r = 0; r < 32; r++) begin
                if (rst_n[r] && !previous_rst_n[r])
                    released[r] = k;
                if (!write[r] && previous_write[r] && released[r] > 0 && k - released[r] != frames - 10) begin
                    failures++;
                    $display("row %0d integrates %0d clocks %s", r, k - released[r], where);
                end
            end
            previous_rst_n = rst_n;
            previous_write = write;
        end
    endtask

    initial begin
        #1;
        reset_n = 1'b0;
        #1;
        compare(reset_levels(), "after power-up reset");

        run_frames(0, 1, 214);
        run_frames(0, 31, 2048);
        run_frames(31, 0, 214);

        // asynchronous reset in mid-slot
        #(HALF_PERIOD / 3);
        reset_n = 1'b0;
        #1;
        compare(reset_levels(), "after reset in mid-slot");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
