`timescale 1ns / 1fs

module jamdel_column_step_tb;

    localparam real clock_period = 244.140625;
    localparam real start = clock_period;
    localparam real frame = 214 * clock_period;
    localparam real hold_start = start + 2 * frame + 9.6e3;
    localparam real hold_end = start + 2 * frame + 14.3e3;

    // Each line is read 1 ps after its instant, once the model has taken the edge there.
    localparam real read_delay = 1e-3;

    logic clk = 1'b0;
    logic reset_n;

    real out;
    real lineout1;

    jamdel_column_system column (
        .clk          (clk),
        .reset_n      (reset_n),
        .first_row    (5'd0),
        .last_row     (5'd0),
        .frame_clocks (12'd214),
        .out          (out),
        .lineout1     (lineout1)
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

    // photocurrents, row 0 up 1% while it is in reset in frame 1
    initial begin
        for (int r = 0; r < 32; r++)
            column.model.set_photocurrent(r, 5.68e-9);
        #(clock_period + (214 + 35) * clock_period);
        column.model.set_photocurrent(0, 5.7368e-9);
    end

    task automatic wait_until(real instant);
        #(instant + read_delay - $realtime);
    endtask

    // stored levels at write fall, frames 1 and 2, then the held output of frame 2
    initial begin
        real line1_frame1;
        real line1_frame2;
        real difference;
        real difference_high;
        real difference_low;

        wait_until(start + frame + 27 * clock_period);
        line1_frame1 = lineout1;
        wait_until(start + 2 * frame + 27 * clock_period);
        line1_frame2 = lineout1;

        for (int n = 0; hold_start + 10 * n <= hold_end; n++) begin
            wait_until(hold_start + 10 * n);
            difference = column.model.vout_ref - out;
            if (n == 0 || difference > difference_high)
                difference_high = difference;
            if (n == 0 || difference < difference_low)
                difference_low = difference;
        end

        $display("line1_frame1 = %.9g", line1_frame1);
        $display("line1_frame2 = %.9g", line1_frame2);
        $display("difference_high = %.9g", difference_high);
        $display("difference_low = %.9g", difference_low);
        $finish;
    end

endmodule
