`timescale 1ns / 1fs

module jamdel_column_model (
    input  logic [31:0] rst_n,
    input  logic [31:0] select,
    input  logic [31:0] write,
    input  logic [31:0] write_n,
    input  logic        autozero,
    input  logic        writeback,
    input  logic        restore,
    input  logic        amplify,
    output real         out,
    output real         lineout1,
    output real         lineout2,
    output real         wline
);

    localparam realtime time_step = 5ns;

    // tt figures of the model bench
    `include "jamdel_column_typical.svh"

    // parameters in SI units
    // droop_rate is the held store's rate of change, negative for a store that falls.
    real photodiode_capacitance = typical_photodiode_capacitance;
    real reset_level = typical_reset_level;
    real follower1_gain = typical_follower1_gain;
    real follower1_shift = typical_follower1_shift;
    real follower2_gain = typical_follower2_gain;
    real follower2_shift = typical_follower2_shift;
    real writeback_residue = typical_writeback_residue;
    real droop_rate = typical_droop_rate;
    real amplifier_gain = typical_amplifier_gain;
    real output_offset = typical_output_offset;
    real settling_time_constant = typical_settling_time_constant;
    real slew_rate = typical_slew_rate;
    real vout_ref = 0.8;
    real vref = 0.5;

    real photocurrent [32];
    real row_offset1 [32];
    real row_offset2 [32];

    // state, each level with the time in seconds of its last update
    real pd_level [32];
    real pd_time [32];
    real store_level [32];
    real store_time [32];
    real sampled;
    real out_time;
    logic amplifying = 1'b0;
    logic [31:0] gate = '0;
    int selected = -1;

    function automatic real seconds();
        return $realtime * 1e-9;
    endfunction

    // photodiodes
    function automatic real pd(int r);
        if (rst_n[r] !== 1'b1)
            return reset_level;
        return pd_level[r] - photocurrent[r] * (seconds() - pd_time[r]) / photodiode_capacitance;
    endfunction

    task automatic set_photocurrent(int row, real amperes);
        pd_level[row] = pd(row);
        pd_time[row] = seconds();
        photocurrent[row] = amperes;
    endtask

    for (genvar r = 0; r < 32; r++) begin : photodiodes
        always @(posedge rst_n[r]) begin
            pd_level[r] = reset_level;
            pd_time[r] = seconds();
            refresh();
        end
    end

    // followers
    always @(select) begin
        selected = -1;
        for (int r = 31; r >= 0; r--)
            if (select[r] === 1'b1)
                selected = r;
        refresh();
    end

    function automatic real line1();
        return selected < 0 ? 0.0 : follower1_gain * pd(selected) - follower1_shift + row_offset1[selected];
    endfunction

    function automatic real line2();
        return selected < 0 ? 0.0 : follower2_gain * store(selected) - follower2_shift + row_offset2[selected];
    endfunction

    task automatic set_row_offset(int row, real offset1, real offset2);
        row_offset1[row] = offset1;
        row_offset2[row] = offset2;
        refresh();
    endtask

    // write-back
    function automatic real drive();
        if (writeback !== 1'b1 || selected < 0)
            return vout_ref;
        return (line1() + follower2_shift - row_offset2[selected]) / follower2_gain;
    endfunction

    function automatic real store(int r);
        if (gate[r])
            return drive();
        return store_level[r] + droop_rate * (seconds() - store_time[r]);
    endfunction

    always @(write or write_n)
        for (int r = 0; r < 32; r++)
            gate[r] = write[r] === 1'b1 || write_n[r] === 1'b0;

    for (genvar r = 0; r < 32; r++) begin : stores
        always @(negedge gate[r]) begin
            store_level[r] = drive() + writeback_residue / follower2_gain;
            store_time[r] = seconds();
            refresh();
        end
    end

    // amplifier
    // settling, limited to the slew rate
    function automatic real approach(real level, real goal, real interval);
        real change = (goal - level) * (1.0 - $exp(-interval / settling_time_constant));
        real limit = slew_rate * interval;

        return level + (change > limit ? limit : change < -limit ? -limit : change);
    endfunction

    always @(negedge autozero)
        sampled = line2();

    // outputs
    // Every block that changes a level calls this again, so the last call of a time step sees
    // the whole step's events in any order. The output settles over the interval just ended only
    // if amplify was on through it.
    task automatic refresh();
        lineout1 = line1();
        lineout2 = line2();
        wline = drive();
        if (amplifying)
            out = approach(out, vout_ref - amplifier_gain * (lineout2 - sampled) + output_offset, seconds() - out_time);
        if (autozero === 1'b1 || restore === 1'b1)
            out = vref;
        else if (writeback === 1'b1)
            out = wline;
        out_time = seconds();
        amplifying = amplify === 1'b1;
    endtask

    always @(rst_n or gate or autozero or writeback or restore or amplify)
        refresh();

    // time step while a line or the output moves
    always begin
        wait (select != '0 || amplify === 1'b1);
        #(time_step) refresh();
    end

    // parameter file
    // A case on a string takes the wrong branch in Icarus 13, so the names are compared one by one.
    task automatic set_parameter(string name, real value);
        if (name == "photodiode_capacitance") photodiode_capacitance = value;
        else if (name == "reset_level") reset_level = value;
        else if (name == "follower1_gain") follower1_gain = value;
        else if (name == "follower1_shift") follower1_shift = value;
        else if (name == "follower2_gain") follower2_gain = value;
        else if (name == "follower2_shift") follower2_shift = value;
        else if (name == "writeback_residue") writeback_residue = value;
        else if (name == "droop_rate") droop_rate = value;
        else if (name == "amplifier_gain") amplifier_gain = value;
        else if (name == "output_offset") output_offset = value;
        else if (name == "settling_time_constant") settling_time_constant = value;
        else if (name == "slew_rate") slew_rate = value;
        else if (name == "vout_ref") vout_ref = value;
        else if (name == "vref") vref = value;
        else $fatal(1, "jamdel_column_model: unknown parameter '%s'", name);
        $display("jamdel_column_model: %s = %.9g", name, value);
    endtask

    task automatic read_parameters(string path);
        int file = $fopen(path, "r");
        int number = 0;
        string line;
        string name;
        string rest;
        real value;

        if (file == 0)
            $fatal(1, "jamdel_column_model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            number++;
            if ($sscanf(line, "%s %g %s", name, value, rest) != 2)
                $fatal(1, "jamdel_column_model: %s line %0d is not 'name value'", path, number);
            set_parameter(name, value);
        end
        $fclose(file);
    endtask

    // parameters and levels before the first write
    initial begin
        string path;

        if ($value$plusargs("parameters=%s", path))
            read_parameters(path);
        for (int r = 0; r < 32; r++) begin
            pd_level[r] = reset_level;
            store_level[r] = vout_ref;
        end
        out = vout_ref;
        refresh();
    end

endmodule
