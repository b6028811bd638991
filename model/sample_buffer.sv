//==============================================================================
// sample_buffer.sv  Real-number model of the unity-gain sample buffer
//==============================================================================
`timescale 1ns / 1ps

module sample_buffer (
    input  real  vdd,
    input  real  inp,
    input  logic en,
    output real  out
);

    //--------------------------------------------------------------------------
    // Parameter file
    //--------------------------------------------------------------------------
    // Written by benches/model.py for one corner and named by +params=FILE.
    // Scalars are "name value" lines; table rows repeat their table's name.
    localparam int SIZE    = 512;
    localparam int GM      = 0;    // vcm, total input gm
    localparam int STATIC  = 1;    // vin, P-side and N-side shift chain gate
    localparam int CHAIN_P = 2;    // P-side gate, time constant, bypass share
    localparam int CHAIN_N = 3;    // N-side gate, time constant, bypass share
    localparam int TABLES  = 4;

    localparam int SCALARS = 15;

    function automatic string scalar_name(input int index);
        case (index)
            0 : return "supply";       // V, supply of the corner
            1 : return "source_ohm";   // ohm, resistance of the driving source
            2 : return "c_in";         // F, input capacitance to ground
            3 : return "c_bypass_p";   // F, P-side bypass capacitance on inp
            4 : return "c_bypass_n";   // F, N-side bypass capacitance on inp
            5 : return "offset";       // V, output minus input at mid-rail
            6 : return "c_miller";     // F, effective Miller capacitance
            7 : return "dc_gain";      // open-loop gain, linear
            8 : return "f_second";     // Hz, second pole
            9 : return "slew_rise";    // V/s
            10: return "slew_fall";    // V/s, magnitude
            11: return "in_gap_low";   // V, input range above vss
            12: return "in_gap_high";  // V, input range below vdd
            13: return "out_gap_low";  // V, output swing above vss
            14: return "out_gap_high"; // V, output swing below vdd
            default: return "";
        endcase
    endfunction

    real scalar [SCALARS];
    bit  found  [SCALARS];
    real table_x  [TABLES][SIZE];
    real table_y  [TABLES][SIZE];
    real table_z  [TABLES][SIZE];
    int  rows     [TABLES];
    int  hint     [TABLES];
    bit  loaded = 1'b0;

    real supply, source_ohm, c_in, c_bypass_p, c_bypass_n, offset;
    real c_miller, dc_gain, f_second, slew_rise, slew_fall;
    real in_gap_low, in_gap_high, out_gap_low, out_gap_high;

    function automatic int table_index(input string name);
        if (name == "gm")      return GM;
        if (name == "static")  return STATIC;
        if (name == "chain_p") return CHAIN_P;
        if (name == "chain_n") return CHAIN_N;
        return -1;
    endfunction

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++)
            if (scalar_name(i) == name) return i;
        return -1;
    endfunction

    task automatic load(input string path);
        int    fd, code, which, row;
        string key, rest;
        real   x, y, z;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "sample_buffer: cannot open parameter file %s", path);
        for (int i = 0; i < TABLES; i++) begin
            rows[i] = 0;
            hint[i] = 0;
        end

        while (1) begin
            code = $fscanf(fd, "%s", key);
            if (code != 1) break;
            if (key.substr(0, 0) == "#") begin
                code = $fgets(rest, fd);
                continue;
            end
            which = table_index(key);
            if (which == STATIC || which == CHAIN_P || which == CHAIN_N) begin
                code = $fscanf(fd, "%f %f %f", x, y, z);
                if (code != 3) $fatal(1, "sample_buffer: %s: row of %s does not read as three numbers", path, key);
            end else if (which == GM) begin
                code = $fscanf(fd, "%f %f", x, y);
                if (code != 2) $fatal(1, "sample_buffer: %s: row of gm does not read as two numbers", path);
                z = 0.0;
            end else begin
                row = scalar_index(key);
                if (row < 0) $fatal(1, "sample_buffer: %s: unknown name %s", path, key);
                code = $fscanf(fd, "%f", x);
                if (code != 1) $fatal(1, "sample_buffer: %s: value of %s does not read as a number", path, key);
                scalar[row] = x;
                found[row]  = 1'b1;
                continue;
            end
            if (rows[which] >= SIZE) $fatal(1, "sample_buffer: %s: table %s has more than %0d rows", path, key, SIZE);
            if (rows[which] > 0 && x <= table_x[which][rows[which] - 1])
                $fatal(1, "sample_buffer: %s: table %s does not increase at %g", path, key, x);
            table_x[which][rows[which]] = x;
            table_y[which][rows[which]] = y;
            table_z[which][rows[which]] = z;
            rows[which]++;
        end
        $fclose(fd);

        for (int i = 0; i < SCALARS; i++)
            if (!found[i]) $fatal(1, "sample_buffer: %s: parameter %s is missing", path, scalar_name(i));
        for (int i = 0; i < TABLES; i++)
            if (rows[i] < 2) $fatal(1, "sample_buffer: %s: a table has %0d rows, at least 2 needed", path, rows[i]);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "sample_buffer: no +params=FILE given");
        load(path);
        supply       = scalar[0];
        source_ohm   = scalar[1];
        c_in         = scalar[2];
        c_bypass_p   = scalar[3];
        c_bypass_n   = scalar[4];
        offset       = scalar[5];
        c_miller     = scalar[6];
        dc_gain      = scalar[7];
        f_second     = scalar[8];
        slew_rise    = scalar[9];
        slew_fall    = scalar[10];
        in_gap_low   = scalar[11];
        in_gap_high  = scalar[12];
        out_gap_low  = scalar[13];
        out_gap_high = scalar[14];
        if (source_ohm <= 0.0 || c_miller <= 0.0 || dc_gain <= 0.0 || f_second <= 0.0 ||
            slew_rise <= 0.0 || slew_fall <= 0.0)
            $fatal(1, "sample_buffer: %s: a resistance, capacitance, gain, pole or slew rate is not positive", path);
        loaded = 1'b1;
    end

    //--------------------------------------------------------------------------
    // Table lookup, linear, held at both ends
    //--------------------------------------------------------------------------
    // Each table keeps the interval of its last lookup, because the state
    // moves little from one step to the next.
    function automatic real lookup(input int which, input real x, input bit third);
        int  last, i;
        real share;
        last = rows[which] - 1;
        if (x <= table_x[which][0])    return third ? table_z[which][0]    : table_y[which][0];
        if (x >= table_x[which][last]) return third ? table_z[which][last] : table_y[which][last];
        i = hint[which];
        while (i > 0 && table_x[which][i] > x) i--;
        while (table_x[which][i + 1] < x) i++;
        hint[which] = i;
        share = (x - table_x[which][i]) / (table_x[which][i + 1] - table_x[which][i]);
        if (third) return table_z[which][i] + share * (table_z[which][i + 1] - table_z[which][i]);
        return table_y[which][i] + share * (table_y[which][i + 1] - table_y[which][i]);
    endfunction

    function automatic real clip(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    //--------------------------------------------------------------------------
    // State, advanced every STEP
    //--------------------------------------------------------------------------
    localparam real STEP_S = 10.0e-12;
    localparam real PI     = 3.14159265358979;

    logic tick = 1'b0;
    always #0.005 tick = ~tick;

    real vin, gate_p, gate_n, stage, level;
    bit  settled = 1'b0;

    always @(posedge tick) begin
        real target_p, target_n, tau_p, tau_n, share_p, share_n, relax_p, relax_n;
        real c_node, dvin, vcm, gm, error, rate, low, high;

        if (loaded && !settled) begin
            // start at the operating point of the present input
            vin     <= inp;
            gate_p  <= lookup(STATIC, inp, 1'b0);
            gate_n  <= lookup(STATIC, inp, 1'b1);
            stage   <= clip(inp, in_gap_low, vdd - in_gap_high) + offset;
            level   <= clip(inp, in_gap_low, vdd - in_gap_high) + offset;
            settled <= 1'b1;
        end else if (settled && en === 1'b1) begin
            // input node: source resistance, input capacitance and both shift chains
            target_p = lookup(STATIC, vin, 1'b0);
            target_n = lookup(STATIC, vin, 1'b1);
            tau_p    = lookup(CHAIN_P, gate_p, 1'b0);
            tau_n    = lookup(CHAIN_N, gate_n, 1'b0);
            share_p  = lookup(CHAIN_P, gate_p, 1'b1);
            share_n  = lookup(CHAIN_N, gate_n, 1'b1);
            relax_p  = (target_p - gate_p) / tau_p;
            relax_n  = (target_n - gate_n) / tau_n;
            c_node   = c_in + c_bypass_p * (1.0 - share_p) + c_bypass_n * (1.0 - share_n);
            dvin     = ((inp - vin) / source_ohm + c_bypass_p * relax_p + c_bypass_n * relax_n) / c_node;

            // input pair and dominant pole: gm into the Miller capacitance
            vcm   = clip(vin, in_gap_low, vdd - in_gap_high);
            gm    = lookup(GM, vcm, 1'b0);
            error = vcm + offset - level;
            rate  = gm / c_miller * (error - stage / dc_gain);

            // slew limits, then the output swing
            rate = clip(rate, -slew_fall, slew_rise);
            low  = out_gap_low;
            high = vdd - out_gap_high;

            vin    <= vin + dvin * STEP_S;
            gate_p <= gate_p + (share_p * dvin + relax_p) * STEP_S;
            gate_n <= gate_n + (share_n * dvin + relax_n) * STEP_S;
            stage  <= clip(stage + rate * STEP_S, low, high);
            level  <= clip(level + (stage - level) * 2.0 * PI * f_second * STEP_S, low, high);
        end
    end

    // held while en is low
    assign out = settled ? level : 0.0;

endmodule
