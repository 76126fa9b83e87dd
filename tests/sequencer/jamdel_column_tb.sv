`timescale 1ns / 1fs

module jamdel_column_tb;

    localparam real clock_period = 244.140625;
    localparam real step_limit = 1e-3;
    localparam int full_rate_integration = 2038;
    localparam int held_clock = 57;

    // Each clock is read 1 ps after its rising edge, once the model has taken the edge.
    localparam real read_delay = 1e-3;

    // phase table, first and last clock of each line in its slot
    string line_name [7] = '{"select", "autozero", "writeback", "write", "restore", "amplify", "reset"};
    int first_clock [7] = '{0, 4, 13, 13, 29, 31, 33};
    int last_clock [7] = '{60, 11, 27, 26, 30, 58, 36};

    logic        clk = 1'b0;
    logic        reset_n;
    logic [4:0]  first_row = 5'd0;
    logic [4:0]  last_row = 5'd31;
    logic [11:0] frame_clocks = 12'd2048;

    logic [31:0] rst_n;
    logic [31:0] select;
    logic [31:0] write;
    logic [31:0] write_n;
    logic        autozero;
    logic        writeback;
    logic        restore;
    logic        amplify;

    real out;
    real lineout1;
    real lineout2;

    int failures = 0;

    jamdel_column_system column (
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
        .amplify      (amplify),
        .out          (out),
        .lineout1     (lineout1),
        .lineout2     (lineout2)
    );

    // 4.096 MHz clock
    initial
        for (int k = 1; ; k++) begin
            #(k * clock_period - $realtime) clk = 1'b1;
            #(clock_period / 2) clk = 1'b0;
        end

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("%s", message);
    endtask

    // photocurrent of a row in a frame
    // A short frame scales the current by its integration time, so that every frame collects the
    // charge of a full-rate frame. Consecutive frames of a row differ by 0.5% to 4% of its base current.
    function automatic real photocurrent(int r, int frame);
        real base = 325e-12 + (568e-12 - 325e-12) * ((13 * r) % 32) / 31.0;
        real change = 0.005 * (((7 * r + (r % 4 + 1) * frame) % 9) - 4);

        return base * (1.0 + change) * full_rate_integration / (frame_clocks - 10);
    endfunction

    // follower offsets, 1.5 to 4 mV of either sign
    function automatic real follower_offset(int r, int follower);
        real sign = (r + follower) % 2 ? 1.0 : -1.0;

        return sign * (1.5e-3 + 2.5e-3 * ((5 * r + 3 * follower) % 11) / 10.0);
    endfunction

    task automatic run(int first, int last, int frames, int count);
        int rows = (last - first + 32) % 32 + 1;
        logic [31:0] window;
        logic [31:0] previous_write = '0;
        logic [31:0] previous_rst_n = '0;
        int writes [32];
        real latest [32];
        real earlier [32];
        int seen_first [7];
        int seen_last [7];
        int seen_count [7];
        int checked = 0;

        reset_n = 1'b0;
        first_row = first;
        last_row = last;
        frame_clocks = frames;
        for (int r = 0; r < 32; r++) begin
            window[r] = (r - first + 32) % 32 < rows;
            writes[r] = 0;
            column.model.set_photocurrent(r, photocurrent(r, 0));
        end
        repeat (2) @(negedge clk);
        reset_n = 1'b1;

        for (int k = 0; k < count * frames; k++) begin
            int frame = k / frames;
            int position = k % frames;
            int slot = position / 64;
            int phase = position % 64;
            bit reading = slot < rows;
            int row = (first + slot) % 32;
            logic [31:0] mine = reading ? 32'd1 << row : '0;
            logic [0:6] on;
            string where = $sformatf("rows %0d to %0d, %0d clocks, frame %0d, clock %0d", first, last, frames, frame, position);

            @(posedge clk);
            #(read_delay);

            // other rows and idle slots
            if ((select & ~mine) !== '0 || (write & ~mine) !== '0 || write_n !== ~write)
                fail($sformatf("%s: row lines select %h, write %h, write_n %h", where, select, write, write_n));
            if ((rst_n & ~mine) !== (window & ~mine))
                fail($sformatf("%s: rst_n %h, window %h", where, rst_n, window));
            if (!reading && {autozero, writeback, restore, amplify} !== 4'd0)
                fail($sformatf("%s: phase lines %b outside the window's slots", where, {autozero, writeback, restore, amplify}));

            // order and gaps of the slot's lines
            on = {select[row], autozero, writeback, write[row], restore, amplify, !rst_n[row]};
            if (phase == 0)
                for (int line = 0; line < 7; line++)
                    seen_count[line] = 0;
            for (int line = 0; line < 7; line++)
                if (on[line] === 1'b1) begin
                    if (seen_count[line] == 0)
                        seen_first[line] = phase;
                    seen_last[line] = phase;
                    seen_count[line]++;
                end
            if (reading && (phase == 63 || position == frames - 1))
                for (int line = 0; line < 7; line++)
                    if (seen_count[line] != last_clock[line] - first_clock[line] + 1
                        || seen_first[line] != first_clock[line] || seen_last[line] != last_clock[line])
                        fail($sformatf("%s, row %0d: %s on %0d clocks from clock %0d to %0d, expected %0d to %0d",
                            where, row, line_name[line], seen_count[line], seen_first[line], seen_last[line],
                            first_clock[line], last_clock[line]));

            // stored frames
            for (int r = 0; r < 32; r++)
                if (previous_write[r] === 1'b1 && write[r] === 1'b0) begin
                    earlier[r] = latest[r];
                    latest[r] = lineout1;
                    writes[r]++;
                    if ($abs(lineout2 - lineout1) > step_limit)
                        fail($sformatf("%s, row %0d: lineout2 %.6f V after the write, lineout1 %.6f V",
                            where, r, lineout2, lineout1));
                end

            // held difference
            // The first frame integrates from the release of reset rather than from each row's own
            // reset, so the change into the second frame lies outside the output range and is not checked.
            if (reading && phase == held_clock && frame >= 2) begin
                real difference = column.model.vout_ref - out;
                real change = latest[row] - earlier[row];

                checked++;
                if (writes[row] < 2)
                    fail($sformatf("%s, row %0d: %0d writes before the held difference", where, row, writes[row]));
                else if ($abs(difference / 8 - change) > step_limit)
                    fail($sformatf("%s, row %0d: difference %.6f V, lineout1 change %.6f V", where, row, difference, change));
            end

            // next frame's photocurrent, set while the row is in reset
            for (int r = 0; r < 32; r++)
                if (previous_rst_n[r] === 1'b1 && rst_n[r] === 1'b0)
                    column.model.set_photocurrent(r, photocurrent(r, frame + 1));

            previous_write = write;
            previous_rst_n = rst_n;
        end

        $display("rows %0d to %0d, %0d clocks, %0d frames: %0d held differences checked", first, last, frames, count, checked);
    endtask

    initial begin
        for (int r = 0; r < 32; r++)
            column.model.set_row_offset(r, follower_offset(r, 1), follower_offset(r, 2));

        run(0, 31, 2048, 3);
        run(5, 12, 600, 5);
        run(28, 3, 512, 5);
        run(31, 0, 214, 5);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
