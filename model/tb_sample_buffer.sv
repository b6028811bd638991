//==============================================================================
// tb_sample_buffer.sv  Follower step testbench of the real-number model
//==============================================================================
`timescale 1ns / 1ps

module tb_sample_buffer;

    //--------------------------------------------------------------------------
    // Step, as in benches/step.sp
    //--------------------------------------------------------------------------
    localparam real LOW         = 1.0;
    localparam real HIGH        = 2.0;
    localparam real RISE_AT     = 2000.0;    // ns, start of the rising edge
    localparam real FALL_AT     = 3001.0;    // ns, start of the falling edge
    localparam real EDGE        = 1.0;       // ns
    localparam real STOP        = 4002.0;    // ns
    localparam real RECORD_AT   = 1900.0;    // ns
    localparam real BAND        = 1.0e-3;    // V, settling band
    localparam real FINAL       = 0.05;      // share of a segment averaged for its final value
    localparam real SETTLED     = 0.2;       // share of a segment that must stay in band
    localparam int  EDGE_POINTS = 10;        // input levels along an edge

    real  vdd = 0.0;
    real  vsrc;
    real  out;
    logic en;

    sample_buffer dut (.vdd(vdd), .inp(vsrc), .en(en), .out(out));

    //--------------------------------------------------------------------------
    // Record
    //--------------------------------------------------------------------------
    // The model changes out once a step, so the record holds one sample a
    // step, and the waveform between two samples is taken as a straight line.
    real samples_t   [$];
    real samples_in  [$];
    real samples_out [$];
    bit  recording = 1'b0;

    task automatic record;
        real now;
        now = $realtime;
        if (out != out) $fatal(1, "tb_sample_buffer: the output is unknown (NaN) at %0.3f ns", now);
        samples_t.push_back(now);
        samples_in.push_back(vsrc);
        samples_out.push_back(out);
    endtask

    always @(out) if (recording) record();

    //--------------------------------------------------------------------------
    // Settling of one segment, from the edge midpoint
    //--------------------------------------------------------------------------
    // A segment ends where the next edge starts, as in measure/step.py, so that
    // a fast output does not leave the band inside its own final window.
    function automatic real output_at(input real t);
        int i;
        if (t <= samples_t[0]) return samples_out[0];
        i = 0;
        while (i < samples_t.size() - 1 && samples_t[i + 1] < t) i++;
        if (i == samples_t.size() - 1 || samples_t[i + 1] == samples_t[i]) return samples_out[i];
        return samples_out[i] + (samples_out[i + 1] - samples_out[i]) * (t - samples_t[i])
                              / (samples_t[i + 1] - samples_t[i]);
    endfunction

    // time-weighted mean, because the samples are uneven
    function automatic real mean_over(input real start, input real stop);
        real sum, t, y, t_next, y_next;
        sum = 0.0;
        t   = start;
        y   = output_at(start);
        for (int i = 0; i < samples_t.size(); i++)
            if (samples_t[i] > start && samples_t[i] < stop) begin
                sum = sum + (y + samples_out[i]) / 2.0 * (samples_t[i] - t);
                t   = samples_t[i];
                y   = samples_out[i];
            end
        y_next = output_at(stop);
        t_next = stop;
        sum = sum + (y + y_next) / 2.0 * (t_next - t);
        return sum / (stop - start);
    endfunction

    function automatic real settling(input real start, input real stop, input string name);
        real final_value, error, next_error, limit, entered;
        int  last;
        final_value = mean_over(stop - FINAL * (stop - start), stop);

        last = -1;
        for (int i = 0; i < samples_t.size(); i++)
            if (samples_t[i] > start && samples_t[i] <= stop &&
                (samples_out[i] - final_value > BAND || final_value - samples_out[i] > BAND))
                last = i;

        // band crossing between the last sample outside and the next
        if (last < 0) entered = start;
        else if (last == samples_t.size() - 1) entered = stop;
        else begin
            error      = samples_out[last] - final_value;
            next_error = samples_out[last + 1] - final_value;
            limit      = error > 0.0 ? BAND : -BAND;
            entered    = samples_t[last] + (limit - error) / (next_error - error)
                                         * (samples_t[last + 1] - samples_t[last]);
        end
        if (entered > stop - SETTLED * (stop - start))
            $fatal(1, "tb_sample_buffer: the output never settles within %g mV after the %s edge",
                   BAND * 1e3, name);
        return entered - start;
    endfunction

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    // Each edge is a staircase of EDGE_POINTS levels, each taken at the middle
    // of its own part of the edge.
    task automatic ramp(input real from, input real to);
        for (int k = 0; k < EDGE_POINTS; k++) begin
            vsrc = from + (to - from) * (k + 0.5) / EDGE_POINTS;
            #(EDGE / EDGE_POINTS);
        end
        vsrc = to;
    endtask

    initial begin
        string wave;
        int    fd;
        real   rise_ns, fall_ns;

        en   = 1'b1;
        vsrc = LOW;
        #0.001;
        if (!dut.loaded) $fatal(1, "tb_sample_buffer: the model holds no parameters");
        vdd = dut.supply;

        #(RECORD_AT - 0.001);
        recording = 1'b1;
        record();
        #(RISE_AT - RECORD_AT);
        ramp(LOW, HIGH);
        #(FALL_AT - RISE_AT - EDGE);
        ramp(HIGH, LOW);
        #(STOP - FALL_AT - EDGE);
        if (en !== 1'b1) $fatal(1, "tb_sample_buffer: en is not driven high");
        record();

        if ($value$plusargs("wave=%s", wave)) begin
            fd = $fopen(wave, "w");
            if (fd == 0) $fatal(1, "tb_sample_buffer: cannot write %s", wave);
            $fdisplay(fd, "time input output");
            for (int i = 0; i < samples_t.size(); i++)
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
