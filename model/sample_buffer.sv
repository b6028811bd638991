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
    localparam int AUX     = 1;    // vcm, gm at the auxiliary P and N gates
    localparam int PAIR    = 2;    // vcm, pole-pair frequency and Q
    localparam int TAIL    = 3;    // vin, N-pair and P-pair tail current
    localparam int STATIC  = 4;    // vin, P-side and N-side shift chain gate
    localparam int CHAIN_P = 5;    // P-side gate, time constant, fast share
    localparam int CHAIN_N = 6;    // N-side gate, time constant, fast share
    localparam int INPUT   = 7;    // vin - out, input capacitance
    localparam int BOOST   = 8;    // vin - out, boost current out of both gates
    localparam int TABLES  = 9;

    localparam int  SCALARS    = 12;
    localparam bit  PIN        = 1'b0;     // lookup slot of the input side
    localparam bit  OUT        = 1'b1;     // lookup slot of the output side
    localparam real BOOST_REST = 0.1e-6;   // A, largest boost current at balance

    function automatic string scalar_name(input int index);
        case (index)
            0 : return "supply";       // V, supply of the corner
            1 : return "source_ohm";   // ohm, resistance of the driving source
            2 : return "offset";       // V, output minus input at mid-rail
            3 : return "c_miller";     // F, effective Miller capacitance
            4 : return "dc_gain";      // open-loop gain, linear
            5 : return "c_tail";       // F, tail capacitance of the steered pairs
            6 : return "fold_limit";   // A, largest falling current of the summing stage
            7 : return "in_gap_low";   // V, input range above vss
            8 : return "in_gap_high";  // V, input range below vdd
            9 : return "out_gap_low";  // V, output swing above vss
            10: return "out_gap_high"; // V, output swing below vdd
            11: return "boost_charge"; // C, charge the slew boost passes before it turns on
            default: return "";
        endcase
    endfunction

    real scalar [SCALARS];
    bit  found  [SCALARS];
    real table_x  [TABLES][SIZE];
    real table_y  [TABLES][SIZE];
    real table_z  [TABLES][SIZE];
    int  rows     [TABLES];
    int  hint     [TABLES][2];
    bit  loaded = 1'b0;

    real supply, source_ohm, offset, c_miller, dc_gain, c_tail, fold_limit;
    real in_gap_low, in_gap_high, out_gap_low, out_gap_high, c_balance, boost_charge;

    function automatic int table_index(input string name);
        if (name == "gm")      return GM;
        if (name == "aux")     return AUX;
        if (name == "pair")    return PAIR;
        if (name == "tail")    return TAIL;
        if (name == "static")  return STATIC;
        if (name == "chain_p") return CHAIN_P;
        if (name == "chain_n") return CHAIN_N;
        if (name == "input")   return INPUT;
        if (name == "boost")   return BOOST;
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
            rows[i]    = 0;
            hint[i][0] = 0;
            hint[i][1] = 0;
        end

        while (1) begin
            code = $fscanf(fd, "%s", key);
            if (code != 1) break;
            if (key.substr(0, 0) == "#") begin
                code = $fgets(rest, fd);
                continue;
            end
            which = table_index(key);
            if (which == GM || which == INPUT || which == BOOST) begin
                code = $fscanf(fd, "%f %f", x, y);
                if (code != 2) $fatal(1, "sample_buffer: %s: row of %s does not read as two numbers", path, key);
                z = 0.0;
            end else if (which >= 0) begin
                code = $fscanf(fd, "%f %f %f", x, y, z);
                if (code != 3) $fatal(1, "sample_buffer: %s: row of %s does not read as three numbers", path, key);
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
        for (int i = 0; i < rows[PAIR]; i++)
            if (table_y[PAIR][i] <= 0.0 || table_z[PAIR][i] <= 0.0)
                $fatal(1, "sample_buffer: %s: pole pair at %g V is not positive", path, table_x[PAIR][i]);
        for (int i = 0; i < rows[INPUT]; i++)
            if (table_y[INPUT][i] <= 0.0)
                $fatal(1, "sample_buffer: %s: input capacitance at %g V is not positive", path, table_x[INPUT][i]);
        for (int i = 0; i < rows[TAIL]; i++)
            if (table_y[TAIL][i] < 0.0 || table_z[TAIL][i] < 0.0)
                $fatal(1, "sample_buffer: %s: tail current at %g V is negative", path, table_x[TAIL][i]);
        if (table_x[BOOST][0] >= 0.0 || table_x[BOOST][rows[BOOST] - 1] <= 0.0)
            $fatal(1, "sample_buffer: %s: slew boost table does not span balance", path);
        for (int i = 0; i < rows[BOOST]; i++)
            if ((table_x[BOOST][i] > 0.0 && table_y[BOOST][i] < -BOOST_REST) ||
                (table_x[BOOST][i] < 0.0 && table_y[BOOST][i] > BOOST_REST))
                $fatal(1, "sample_buffer: %s: slew boost at %g V opposes the drive", path, table_x[BOOST][i]);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "sample_buffer: no +params=FILE given");
        load(path);
        supply       = scalar[0];
        source_ohm   = scalar[1];
        offset       = scalar[2];
        c_miller     = scalar[3];
        dc_gain      = scalar[4];
        c_tail       = scalar[5];
        fold_limit   = scalar[6];
        in_gap_low   = scalar[7];
        in_gap_high  = scalar[8];
        out_gap_low  = scalar[9];
        out_gap_high = scalar[10];
        boost_charge = scalar[11];
        if (source_ohm <= 0.0 || c_miller <= 0.0 || dc_gain <= 0.0 ||
            c_tail <= 0.0 || fold_limit <= 0.0 || boost_charge <= 0.0)
            $fatal(1, "sample_buffer: %s: a resistance, capacitance, gain or current is not positive", path);
        if (lookup(BOOST, PIN, 0.0, 1'b0) > BOOST_REST || lookup(BOOST, PIN, 0.0, 1'b0) < -BOOST_REST)
            $fatal(1, "sample_buffer: %s: slew boost is not off at balance", path);
        c_balance = lookup(INPUT, PIN, 0.0, 1'b0);
        loaded    = 1'b1;
    end

    //--------------------------------------------------------------------------
    // Table lookup, linear, held at both ends
    //--------------------------------------------------------------------------
    // Each table keeps the interval of its last lookup in one of two slots, one
    // for the input side and one for the output side, because each point moves
    // little from one step to the next.
    function automatic real lookup(input int which, input bit side, input real x, input bit third);
        int  last, i;
        real share;
        last = rows[which] - 1;
        if (x <= table_x[which][0])    return third ? table_z[which][0]    : table_y[which][0];
        if (x >= table_x[which][last]) return third ? table_z[which][last] : table_y[which][last];
        i = hint[which][side];
        while (i > 0 && table_x[which][i] > x) i--;
        while (table_x[which][i + 1] < x) i++;
        hint[which][side] = i;
        share = (x - table_x[which][i]) / (table_x[which][i + 1] - table_x[which][i]);
        if (third) return table_z[which][i] + share * (table_z[which][i + 1] - table_z[which][i]);
        return table_y[which][i] + share * (table_y[which][i + 1] - table_y[which][i]);
    endfunction

    function automatic real clip(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    // Slope of a shift chain gate whose input moves at rate. The gate takes the
    // share of the static point of its input, because the follower conducts
    // or not by its input, and relaxes with the time constant at its own level.
    function automatic real chain(input int which, input bit side, input real gate, input real target,
                                  input real rate);
        return lookup(which, side, target, 1'b1) * rate + (target - gate) / lookup(which, side, gate, 1'b0);
    endfunction

    //--------------------------------------------------------------------------
    // State, advanced every STEP
    //--------------------------------------------------------------------------
    localparam real STEP_S     = 10.0e-12;
    localparam real PI         = 3.14159265358979;
    localparam real MIN_SOURCE = 1.0e-9;    // A

    logic tick = 1'b0;
    always #0.005 tick = ~tick;

    real vin, gate_pb, gate_nb, gate_pa, gate_na, stage, level, speed, primed;
    bit  settled = 1'b0;

    always @(posedge tick) begin
        real static_pb, static_nb, static_pa, static_na;
        real c_pin, dvin, vcm, lag_p, lag_n, drive, kick, up, down, boost, rate, omega, accel;
        real next_speed, next_level, low, high;

        if (loaded && !settled) begin
            // start at the operating point of the present input
            vin     <= inp;
            gate_pb <= lookup(STATIC, PIN, inp, 1'b0);
            gate_nb <= lookup(STATIC, PIN, inp, 1'b1);
            gate_pa <= lookup(STATIC, PIN, inp, 1'b0);
            gate_na <= lookup(STATIC, PIN, inp, 1'b1);
            stage   <= clip(inp, in_gap_low, vdd - in_gap_high) + offset;
            level   <= clip(inp, in_gap_low, vdd - in_gap_high) + offset;
            speed   <= 0.0;
            primed  <= 0.0;
            settled <= 1'b1;
        end else if (settled && en === 1'b1) begin
            // Input node behind the source resistance. The capacitance that the
            // pairs add away from balance lies between inp and out; its share at
            // balance is inside the measured loop gain, so only the change counts.
            c_pin = lookup(INPUT, PIN, vin - level, 1'b0);
            dvin  = ((inp - vin) / source_ohm + (c_pin - c_balance) * speed) / c_pin;

            // main pairs on the pins, auxiliary pairs on the lag of their chains
            static_pb = lookup(STATIC, PIN, vin, 1'b0);
            static_nb = lookup(STATIC, PIN, vin, 1'b1);
            static_pa = lookup(STATIC, OUT, level, 1'b0);
            static_na = lookup(STATIC, OUT, level, 1'b1);
            vcm   = clip(vin, in_gap_low, vdd - in_gap_high);
            lag_p = (gate_pb - static_pb) - (gate_pa - static_pa);
            lag_n = (gate_nb - static_nb) - (gate_na - static_na);
            drive = lookup(GM, PIN, vcm, 1'b0) * (vcm + offset - level - stage / dc_gain)
                  + lookup(AUX, PIN, vcm, 1'b0) * lag_p + lookup(AUX, PIN, vcm, 1'b1) * lag_n;

            // tail currents of the steered pairs, less what their tail nodes take
            kick = c_tail * (dvin - speed);
            up   = lookup(TAIL, PIN, vin, 1'b0) + lookup(TAIL, OUT, level, 1'b1) + kick;
            down = lookup(TAIL, PIN, vin, 1'b1) + lookup(TAIL, OUT, level, 1'b0) - kick;
            if (down > fold_limit) down = fold_limit;

            // The slew boost pulls both gates down while the input runs a
            // threshold above the output and pushes them up while it runs below.
            // It acts only once it has passed its turn-on charge, which its
            // sense device spends on the mirror's diode node.
            boost = lookup(BOOST, PIN, vin - level, 1'b0);
            if (primed >= boost_charge) begin
                if (boost > 0.0) up   = up + boost;
                else             down = down - boost;
            end

            // A tail node that moves faster than its current allows leaves its
            // pair nothing to steer; the floor keeps the division defined.
            if (up < MIN_SOURCE) up = MIN_SOURCE;
            if (down < MIN_SOURCE) down = MIN_SOURCE;
            if (drive > 0.0) rate = up / c_miller * $tanh(drive / up);
            else             rate = down / c_miller * $tanh(drive / down);

            // pole pair from the Miller node to the output, inside the swing
            low        = out_gap_low;
            high       = vdd - out_gap_high;
            omega      = 2.0 * PI * lookup(PAIR, PIN, vcm, 1'b0);
            accel      = omega * omega * (stage - level) - omega / lookup(PAIR, PIN, vcm, 1'b1) * speed;
            next_speed = speed + accel * STEP_S;
            next_level = level + next_speed * STEP_S;
            if (next_level < low || next_level > high) next_speed = 0.0;

            vin     <= vin + dvin * STEP_S;
            gate_pb <= gate_pb + chain(CHAIN_P, PIN, gate_pb, static_pb, dvin) * STEP_S;
            gate_nb <= gate_nb + chain(CHAIN_N, PIN, gate_nb, static_nb, dvin) * STEP_S;
            gate_pa <= gate_pa + chain(CHAIN_P, OUT, gate_pa, static_pa, speed) * STEP_S;
            gate_na <= gate_na + chain(CHAIN_N, OUT, gate_na, static_na, speed) * STEP_S;
            stage   <= clip(stage + rate * STEP_S, low, high);
            primed  <= (boost > BOOST_REST || boost < -BOOST_REST) ? primed + (boost > 0.0 ? boost : -boost) * STEP_S : 0.0;
            speed   <= next_speed;
            level   <= clip(next_level, low, high);
        end
    end

    // held while en is low
    assign out = settled ? level : 0.0;

endmodule
