//==============================================================================
// tb_ugb.sv  Small steps of the model follower at each level
//==============================================================================
`timescale 1ns / 1ps

module tb_ugb;

    //--------------------------------------------------------------------------
    // Steps
    //--------------------------------------------------------------------------
    // The last QUIET ns at each level are recorded to show that the output
    // stands still ahead of the step.
    localparam int  LEVELS = 256;       // most levels a run
    localparam real SETTLE = 300.0;     // ns at each level ahead of its step
    localparam real QUIET  = 20.0;      // ns of it recorded
    localparam real RECORD = 150.0;     // ns recorded after each step
    localparam real STEP   = 2.0e-3;    // V, far inside the tanh of the slew

    real  vdd = 0.0;
    real  vsrc;
    real  out;
    logic en;

    sample_buffer dut (.vdd(vdd), .inp(vsrc), .en(en), .out(out));

    real level [LEVELS];
    int  count = 0;
    int  fd    = 0;
    bit  recording = 1'b0;

    //--------------------------------------------------------------------------
    // Record
    //--------------------------------------------------------------------------
    // A row is held until time moves on, and a later change at the same time
    // replaces it, so that the written times strictly increase.
    real row_time, row_in, row_out;
    bit  row_held = 1'b0;

    task automatic flush();
        if (row_held) $fdisplay(fd, "%.12e %.9f %.9f", row_time * 1e-9, row_in, row_out);
        row_held = 1'b0;
    endtask

    task automatic note();
        if (row_held && $realtime > row_time) flush();
        row_time = $realtime;
        row_in   = vsrc;
        row_out  = out;
        row_held = 1'b1;
    endtask

    always @(out) begin
        if (out != out) $fatal(1, "tb_ugb: the output is unknown (NaN) at %0.3f ns", $realtime);
        if (recording) note();
    end

    //--------------------------------------------------------------------------
    // Levels
    //--------------------------------------------------------------------------
    task automatic read_levels(input string path);
        int  file, code;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_ugb: cannot open level file %s", path);
        while (1) begin
            code = $fscanf(file, "%f", value);
            if (code != 1) break;
            if (count >= LEVELS) $fatal(1, "tb_ugb: %s holds more than %0d levels", path, LEVELS);
            level[count] = value;
            count++;
        end
        if (!$feof(file)) $fatal(1, "tb_ugb: %s: level %0d does not read as a number", path, count + 1);
        $fclose(file);
        if (count == 0) $fatal(1, "tb_ugb: %s holds no level", path);
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    initial begin
        string levels, wave;

        if (!$value$plusargs("levels=%s", levels)) $fatal(1, "tb_ugb: no +levels=FILE given");
        if (!$value$plusargs("wave=%s", wave)) $fatal(1, "tb_ugb: no +wave=FILE given");
        read_levels(levels);

        en   = 1'b1;
        vsrc = level[0];
        #0.001;
        if (!dut.loaded) $fatal(1, "tb_ugb: the model holds no parameters");
        vdd = dut.supply;
        for (int k = 0; k < count; k++)
            if (level[k] <= 0.0 || level[k] + STEP >= vdd)
                $fatal(1, "tb_ugb: level %g V lies outside the supply", level[k]);

        fd = $fopen(wave, "w");
        if (fd == 0) $fatal(1, "tb_ugb: cannot write %s", wave);
        $fdisplay(fd, "time input output");

        #0.999;
        for (int k = 0; k < count; k++) begin
            recording = 1'b0;
            vsrc      = level[k];
            note();
            #(SETTLE - QUIET);

            recording = 1'b1;
            #(QUIET);

            vsrc = level[k] + STEP;
            note();
            #(RECORD);
        end
        note();
        flush();
        $fclose(fd);
        $display("tb_ugb: %0d steps in %.0f ns", count, $realtime);
        $finish;
    end

endmodule
