`timescale 1ns / 1fs

module jamdel_sweep_column #(
    parameter int first_row = 0,
    parameter int last_row = 31,
    parameter int frame_clocks = 2048,
    parameter int frames = 3
) (
    input logic clk,
    input logic reset_n
);

    localparam real clock_period = 244.140625;
    localparam real start = clock_period;
    localparam real frame = frame_clocks * clock_period;
    localparam real held_time = 14e3;

    // Each line is read 1 ps after its instant, once the model has taken the edge there.
    localparam real read_delay = 1e-3;

    logic [31:0] select;
    logic [31:0] write;
    logic        amplify;

    real out;
    real lineout1;

    real line1 [frames][32];
    real difference [frames][32];
    bit  has_line1 [frames][32];
    bit  has_difference [frames][32];

    jamdel_column_system column (
        .clk          (clk),
        .reset_n      (reset_n),
        .first_row    (5'(first_row)),
        .last_row     (5'(last_row)),
        .frame_clocks (12'(frame_clocks)),
        .select       (select),
        .write        (write),
        .amplify      (amplify),
        .out          (out),
        .lineout1     (lineout1)
    );

    function automatic int frame_index();
        return int'($floor(($realtime - start) / frame));
    endfunction

    // reads
    task automatic take_line1(int r);
        int f = frame_index();

        if (f >= 0 && f < frames && select[r] === 1'b1) begin
            line1[f][r] = lineout1;
            has_line1[f][r] = 1'b1;
        end
    endtask

    task automatic take_difference(int r);
        int f = frame_index();

        if (f >= 0 && f < frames && select[r] === 1'b1 && amplify === 1'b1) begin
            difference[f][r] = column.model.vout_ref - out;
            has_difference[f][r] = 1'b1;
        end
    endtask

    for (genvar r = first_row; r <= last_row; r++) begin : rows
        always @(negedge write[r])
            #(read_delay) take_line1(r);

        always @(posedge select[r])
            #(held_time + read_delay) take_difference(r);
    end

    // lineout1 change into frame f and the held difference of frame f, in volts
    task automatic result(input int f, input int r, output real change, output real held);
        if (!has_line1[f - 1][r] || !has_line1[f][r])
            $fatal(1, "%m: no lineout1 at the fall of write for row %0d in frame %0d or %0d", r, f - 1, f);
        if (!has_difference[f][r])
            $fatal(1, "%m: no held difference for row %0d in frame %0d", r, f);
        change = line1[f][r] - line1[f - 1][r];
        held = difference[f][r];
    endtask

endmodule

module jamdel_column_sweep_tb;

    localparam real clock_period = 244.140625;
    localparam real start = clock_period;
    localparam real gain = 8.0;

    // linearity, row 0 in short frames
    localparam int short_clocks = 214;
    localparam real short_frame = short_clocks * clock_period;
    localparam real short_integration = (short_clocks - 10) * clock_period * 1e-9;
    localparam real short_photocurrent = 5.68e-9;
    localparam int points = 25;
    localparam real widest_change = 56e-3;
    localparam int short_frames = 2 * points + 1;

    // photocurrent, full rate
    localparam int full_clocks = 2048;
    localparam real full_frame = full_clocks * clock_period;
    localparam real lowest_photocurrent = 325e-12;
    localparam real highest_photocurrent = 568e-12;
    localparam real photocurrent_step = 0.01;
    localparam int full_frames = 3;

    localparam real finish_time = start + (short_frames * short_frame > full_frames * full_frame
        ? short_frames * short_frame : full_frames * full_frame);

    // Each line is read 1 ps after its instant, once the model has taken the edge there.
    localparam real read_delay = 1e-3;

    logic clk = 1'b0;
    logic reset_n;

    jamdel_sweep_column #(
        .first_row    (0),
        .last_row     (0),
        .frame_clocks (short_clocks),
        .frames       (short_frames)
    ) linearity (
        .clk     (clk),
        .reset_n (reset_n)
    );

    jamdel_sweep_column #(
        .first_row    (0),
        .last_row     (31),
        .frame_clocks (full_clocks),
        .frames       (full_frames)
    ) photocurrent (
        .clk     (clk),
        .reset_n (reset_n)
    );

    // clock and reset
    // Each rising edge is set from its own multiple of the period, so no rounding accumulates.
    initial
        for (int k = 1; ; k++) begin
            #(k * clock_period - $realtime) clk = 1'b1;
            #(clock_period / 2) clk = 1'b0;
        end

    initial begin
        reset_n = 1'b0;
        #100.5 reset_n = 1'b1;
    end

    task automatic wait_until(real instant);
        #(instant + read_delay - $realtime);
    endtask

    // linearity photocurrents
    // Odd frames integrate the base current and each even frame one point's current, so every
    // point steps from the same reference frame. The current changes while the row is in reset.
    function automatic real target_change(int point);
        return widest_change * (2.0 * point / (points - 1) - 1.0);
    endfunction

    function automatic real point_photocurrent(int point);
        return short_photocurrent - target_change(point) * linearity.column.model.photodiode_capacitance
            / (linearity.column.model.follower1_gain * short_integration);
    endfunction

    initial begin
        linearity.column.model.set_photocurrent(0, short_photocurrent);
        for (int point = 0; point < points; point++) begin
            wait_until(start + (2 * point + 1) * short_frame + 35 * clock_period);
            linearity.column.model.set_photocurrent(0, point_photocurrent(point));
            wait_until(start + (2 * point + 2) * short_frame + 35 * clock_period);
            linearity.column.model.set_photocurrent(0, short_photocurrent);
        end
    end

    // full-rate photocurrents, each row up 1% in its reset of frame 1
    function automatic real row_photocurrent(int r);
        return lowest_photocurrent + (highest_photocurrent - lowest_photocurrent) * r / 31.0;
    endfunction

    initial begin
        for (int r = 0; r < 32; r++)
            photocurrent.column.model.set_photocurrent(r, row_photocurrent(r));
        for (int r = 0; r < 32; r++) begin
            wait_until(start + full_frame + (64 * r + 35) * clock_period);
            photocurrent.column.model.set_photocurrent(r, row_photocurrent(r) * (1.0 + photocurrent_step));
        end
    end

    // tables and summary
    // Every read is taken before either table is written, so a run with a missing read leaves no table.
    initial begin
        string linearity_path;
        string photocurrent_path;
        int file;
        real linearity_change [points];
        real linearity_difference [points];
        real linearity_error [points];
        real full_change [32];
        real full_difference [32];
        real full_error [32];
        int linearity_worst;
        int photocurrent_worst;

        if (!$value$plusargs("linearity_table=%s", linearity_path))
            $fatal(1, "jamdel_column_sweep_tb: no +linearity_table=PATH");
        if (!$value$plusargs("photocurrent_table=%s", photocurrent_path))
            $fatal(1, "jamdel_column_sweep_tb: no +photocurrent_table=PATH");

        wait_until(finish_time);

        // reads
        linearity_worst = 0;
        for (int point = 0; point < points; point++) begin
            linearity.result(2 * point + 2, 0, linearity_change[point], linearity_difference[point]);
            linearity_error[point] = linearity_difference[point] / gain - linearity_change[point];
            if ($abs(linearity_error[point]) > $abs(linearity_error[linearity_worst]))
                linearity_worst = point;
        end

        photocurrent_worst = 0;
        for (int r = 0; r < 32; r++) begin
            photocurrent.result(2, r, full_change[r], full_difference[r]);
            full_error[r] = full_difference[r] / gain - full_change[r];
            if ($abs(full_error[r]) > $abs(full_error[photocurrent_worst]))
                photocurrent_worst = r;
        end

        // linearity table
        file = $fopen(linearity_path, "w");
        if (file == 0)
            $fatal(1, "jamdel_column_sweep_tb: cannot write %s", linearity_path);
        $fdisplay(file, "change_mv difference_mv");
        $display("linearity: change_mv difference_mv error_mv");
        for (int point = 0; point < points; point++) begin
            $fdisplay(file, "%.6f %.6f", 1e3 * linearity_change[point], 1e3 * linearity_difference[point]);
            $display("linearity: %.6f %.6f %.6f", 1e3 * linearity_change[point], 1e3 * linearity_difference[point],
                1e3 * linearity_error[point]);
        end
        $fclose(file);

        // photocurrent table
        file = $fopen(photocurrent_path, "w");
        if (file == 0)
            $fatal(1, "jamdel_column_sweep_tb: cannot write %s", photocurrent_path);
        $fdisplay(file, "photocurrent_pa change_mv difference_mv error_mv");
        $display("photocurrent: photocurrent_pa change_mv difference_mv error_mv");
        for (int r = 0; r < 32; r++) begin
            $fdisplay(file, "%.3f %.6f %.6f %.6f", 1e12 * row_photocurrent(r), 1e3 * full_change[r],
                1e3 * full_difference[r], 1e3 * full_error[r]);
            $display("photocurrent: %.3f %.6f %.6f %.6f", 1e12 * row_photocurrent(r), 1e3 * full_change[r],
                1e3 * full_difference[r], 1e3 * full_error[r]);
        end
        $fclose(file);

        $display("linearity_worst_error_mv = %.6f at change_mv = %.3f", 1e3 * linearity_error[linearity_worst],
            1e3 * linearity_change[linearity_worst]);
        $display("photocurrent_worst_error_mv = %.6f at photocurrent_pa = %.3f", 1e3 * full_error[photocurrent_worst],
            1e12 * row_photocurrent(photocurrent_worst));
        $finish;
    end

endmodule
