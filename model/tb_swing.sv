//==============================================================================
// tb_swing.sv  Full-swing testbench of the real-number model
//==============================================================================
`timescale 1ns / 1ps

module tb_swing;

    //--------------------------------------------------------------------------
    // Stimulus, as in benches/swing.sp after two reference holds
    //--------------------------------------------------------------------------
    localparam real GAP        = 0.2;      // V, levels from either rail
    localparam real HOLD       = 1000.0;   // ns, each reference hold
    localparam real SWING_AT   = 2001.0;   // ns, time 0 of benches/swing.sp
    localparam real FIRST_EDGE = 1500.0;   // ns into the swing
    localparam real LEVEL      = 500.0;    // ns from edge to edge
    localparam int  EDGES      = 4;
    localparam real EDGE       = 1.0;      // ns
    localparam real EDGE_STEP  = 0.01;     // ns between input updates on an edge
    localparam real LAST_HOLD  = 500.0;    // ns after the last edge

    real  vdd = 0.0;
    real  vsrc;
    real  out;
    logic en;
    real  low, high;

    sample_buffer dut (.vdd(vdd), .inp(vsrc), .en(en), .out(out));

    //--------------------------------------------------------------------------
    // Waveform, one row for each time step in which the input or output moved
    //--------------------------------------------------------------------------
    int  wave_fd   = 0;
    bit  recording = 1'b0;
    real noted_at  = -1.0;
    real stamp;

    // The row is strobed, so that it holds the values at the end of the step.
    task automatic note;
        if ($realtime != noted_at) begin
            noted_at = $realtime;
            stamp    = ($realtime - SWING_AT) * 1e-9;
            $fstrobe(wave_fd, "%.6e %.9f %.9f", stamp, vsrc, out);
        end
    endtask

    always @(out or vsrc) begin
        if (out != out) $fatal(1, "tb_swing: the output is unknown (NaN) at %0.3f ns", $realtime);
        if (recording) note();
    end

    //--------------------------------------------------------------------------
    // Input edge
    //--------------------------------------------------------------------------
    // The row ahead of the edge marks the level that the edge leaves, because
    // a settled model holds its output and writes nothing.
    task automatic move(input real from, input real to);
        int steps;
        steps = $rtoi(EDGE / EDGE_STEP + 0.5);
        if (recording) note();
        for (int k = 1; k <= steps; k++) begin
            #(EDGE_STEP);
            vsrc = from + (to - from) * k / steps;
        end
    endtask

    //--------------------------------------------------------------------------
    // Reference holds, then the swing
    //--------------------------------------------------------------------------
    initial begin
        string wave, reference;
        int    fd;
        real   static_low, static_high, level;

        if (!$value$plusargs("wave=%s", wave)) $fatal(1, "tb_swing: no +wave=FILE given");
        if (!$value$plusargs("reference=%s", reference)) $fatal(1, "tb_swing: no +reference=FILE given");

        // The model starts at the operating point of its first input, so the
        // upper level is set before its first step.
        en   = 1'b1;
        vsrc = 0.0;
        #0.001;
        if (!dut.loaded) $fatal(1, "tb_swing: the model holds no parameters");
        vdd  = dut.supply;
        low  = GAP;
        high = vdd - GAP;
        vsrc = high;

        // static output at the upper level
        #(HOLD - 0.001);
        static_high = out;
        move(high, low);
        #(SWING_AT - HOLD - EDGE);
        if ($realtime != SWING_AT) $fatal(1, "tb_swing: the swing starts at %0.3f ns", $realtime);

        // swing, whose first level is the lower reference hold
        wave_fd = $fopen(wave, "w");
        if (wave_fd == 0) $fatal(1, "tb_swing: cannot write %s", wave);
        $fdisplay(wave_fd, "time vsrc vout");
        recording = 1'b1;
        note();
        #(FIRST_EDGE);
        static_low = out;

        level = low;
        for (int k = 0; k < EDGES; k++) begin
            if (k > 0) #(LEVEL - EDGE);
            move(level, level == low ? high : low);
            level = level == low ? high : low;
        end
        #(LAST_HOLD);
        note();
        #0.001;
        recording = 1'b0;
        $fclose(wave_fd);

        fd = $fopen(reference, "w");
        if (fd == 0) $fatal(1, "tb_swing: cannot write %s", reference);
        $fdisplay(fd, "level vout");
        $fdisplay(fd, "%.9f %.9f", low, static_low);
        $fdisplay(fd, "%.9f %.9f", high, static_high);
        $fclose(fd);
        $display("tb_swing: static output %.6f V at %.3f V and %.6f V at %.3f V",
                 static_low, low, static_high, high);
        $finish;
    end

endmodule
