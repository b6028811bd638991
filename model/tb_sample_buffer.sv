//==============================================================================
// tb_sample_buffer.sv  Follower step testbench of the real-number model
//==============================================================================
`timescale 1ns / 1ps

module tb_sample_buffer;

    //--------------------------------------------------------------------------
    // Step, as in benches/step.sp
    //--------------------------------------------------------------------------
    localparam real LOW       = 1.0;
    localparam real HIGH      = 2.0;
    localparam real RISE_AT   = 2000.0;    // ns, start of the rising edge
    localparam real FALL_AT   = 3001.0;    // ns, start of the falling edge
    localparam real EDGE      = 1.0;       // ns
    localparam real STOP      = 4002.0;    // ns
    localparam real RECORD_AT = 1900.0;    // ns
    localparam real BAND      = 1.0e-3;    // V, settling band
    localparam real FINAL     = 0.05;      // share of a segment averaged for its final value
    localparam real SETTLED   = 0.2;       // share of a segment that must stay in band
    localparam int  SAMPLES   = 210_300;   // 10 ps from RECORD_AT to STOP
    localparam int  WAVE_EVERY = 20;       // samples between written rows

    real  vdd = 0.0;
    real  vsrc;
    real  out;
    logic en;

    sample_buffer dut (.vdd(vdd), .inp(vsrc), .en(en), .out(out));

    real samples_t   [SAMPLES];
    real samples_in  [SAMPLES];
    real samples_out [SAMPLES];
    int  count = 0;

    function automatic real source(input real t);
        if (t < RISE_AT)           return LOW;
        if (t < RISE_AT + EDGE)    return LOW + (HIGH - LOW) * (t - RISE_AT) / EDGE;
        if (t < FALL_AT)           return HIGH;
        if (t < FALL_AT + EDGE)    return HIGH + (LOW - HIGH) * (t - FALL_AT) / EDGE;
        return LOW;
    endfunction

    //--------------------------------------------------------------------------
    // Settling of one segment, from the edge midpoint
    //--------------------------------------------------------------------------
    // A segment ends where the next edge starts, as in measure/step.py, so that
    // a fast output does not leave the band inside its own final window.
    function automatic real settling(input real start, input real stop, input string name);
        real sum, span, final_value, last_out;
        int  n;
        sum = 0.0;
        n   = 0;
        for (int i = 0; i < count; i++)
            if (samples_t[i] >= stop - FINAL * (stop - start) && samples_t[i] <= stop) begin
                sum += samples_out[i];
                n++;
            end
        if (n == 0) $fatal(1, "tb_sample_buffer: no samples at the end of the %s segment", name);
        final_value = sum / n;

        last_out = start;
        for (int i = 0; i < count; i++)
            if (samples_t[i] > start && samples_t[i] <= stop &&
                (samples_out[i] - final_value > BAND || final_value - samples_out[i] > BAND))
                last_out = samples_t[i];
        if (last_out > stop - SETTLED * (stop - start))
            $fatal(1, "tb_sample_buffer: the output never settles within %g mV after the %s edge",
                   BAND * 1e3, name);
        return last_out - start;
    endfunction

    //--------------------------------------------------------------------------
    // Stimulus and record
    //--------------------------------------------------------------------------
    initial begin
        string wave;
        int    fd;
        real   rise_ns, fall_ns;

        en   = 1'b1;
        vsrc = source(0.0);
        #0.001;
        if (!dut.loaded) $fatal(1, "tb_sample_buffer: the model holds no parameters");
        vdd = dut.supply;

        while ($realtime < STOP) begin
            #0.01;
            vsrc = source($realtime);
            if (en !== 1'b1) $fatal(1, "tb_sample_buffer: en is not driven high");
            if (out != out) $fatal(1, "tb_sample_buffer: the output is unknown (NaN) at %0.3f ns", $realtime);
            if ($realtime >= RECORD_AT && count < SAMPLES) begin
                samples_t[count]   = $realtime;
                samples_in[count]  = vsrc;
                samples_out[count] = out;
                count++;
            end
        end

        if ($value$plusargs("wave=%s", wave)) begin
            fd = $fopen(wave, "w");
            if (fd == 0) $fatal(1, "tb_sample_buffer: cannot write %s", wave);
            $fdisplay(fd, "time input output");
            for (int i = 0; i < count; i += WAVE_EVERY)
                $fdisplay(fd, "%.6e %.9f %.9f", samples_t[i] * 1e-9, samples_in[i], samples_out[i]);
            $fclose(fd);
        end

        rise_ns = settling(RISE_AT + EDGE / 2, FALL_AT, "rising");
        fall_ns = settling(FALL_AT + EDGE / 2, STOP, "falling");
        $display("settle_rise_ns = %.4f", rise_ns);
        $display("settle_fall_ns = %.4f", fall_ns);
        $finish;
    end

endmodule
