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
    localparam int CHARGE  = 9;    // vin - out, charge the boost passes before it turns on
    localparam int TABLES  = 10;

    localparam int  SCALARS    = 11;
    localparam bit  PIN        = 1'b0;     // lookup slot of the input side
    localparam bit  OUT        = 1'b1;     // lookup slot of the output side
    localparam real BOOST_REST = 0.1e-6;   // A, largest boost current at balance
    localparam real TOLERANCE  = 20.0e-6;  // V at the input, error of a step, unless +tolerance=V
    localparam real NEVER      = 1.0e99;   // V, lookup point of an unused slot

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
    real seen     [TABLES][2];
    real fraction [TABLES][2];
    bit  loaded = 1'b0;

    real supply, source_ohm, offset, c_miller, dc_gain, c_tail, fold_limit;
    real in_gap_low, in_gap_high, out_gap_low, out_gap_high, c_balance;
    real tolerance;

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
        if (name == "charge")  return CHARGE;
        return -1;
    endfunction

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++)
            if (scalar_name(i) == name) return i;
        return -1;
    endfunction

    // second column of a table, positive at every row
    task automatic positive(input int which, input string what, input string path);
        for (int i = 0; i < rows[which]; i++)
            if (table_y[which][i] <= 0.0)
                $fatal(1, "sample_buffer: %s: %s at %g V is not positive", path, what, table_x[which][i]);
    endtask

    task automatic load(input string path);
        int    fd, code, which, row;
        string key, rest;
        real   x, y, z;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "sample_buffer: cannot open parameter file %s", path);
        for (int i = 0; i < TABLES; i++) begin
            rows[i]        = 0;
            hint[i][0]     = 0;
            hint[i][1]     = 0;
            seen[i][0]     = NEVER;
            seen[i][1]     = NEVER;
            fraction[i][0] = 0.0;
            fraction[i][1] = 0.0;
        end

        while (1) begin
            code = $fscanf(fd, "%s", key);
            if (code != 1) break;
            if (key.substr(0, 0) == "#") begin
                code = $fgets(rest, fd);
                continue;
            end
            which = table_index(key);
            if (which == GM || which == INPUT || which == BOOST || which == CHARGE) begin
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
        positive(INPUT, "input capacitance", path);
        positive(GM, "gm", path);
        positive(CHAIN_P, "P-side chain time constant", path);
        positive(CHAIN_N, "N-side chain time constant", path);
        for (int i = 0; i < rows[TAIL]; i++)
            if (table_y[TAIL][i] < 0.0 || table_z[TAIL][i] < 0.0)
                $fatal(1, "sample_buffer: %s: tail current at %g V is negative", path, table_x[TAIL][i]);
        if (table_x[BOOST][0] >= 0.0 || table_x[BOOST][rows[BOOST] - 1] <= 0.0)
            $fatal(1, "sample_buffer: %s: slew boost table does not span balance", path);
        for (int i = 0; i < rows[BOOST]; i++)
            if ((table_x[BOOST][i] > 0.0 && table_y[BOOST][i] < -BOOST_REST) ||
                (table_x[BOOST][i] < 0.0 && table_y[BOOST][i] > BOOST_REST))
                $fatal(1, "sample_buffer: %s: slew boost at %g V opposes the drive", path, table_x[BOOST][i]);
        if (table_x[CHARGE][0] >= 0.0 || table_x[CHARGE][rows[CHARGE] - 1] <= 0.0)
            $fatal(1, "sample_buffer: %s: boost charge table does not span balance", path);
        for (int i = 0; i < rows[CHARGE]; i++)
            if (table_y[CHARGE][i] <= 0.0)
                $fatal(1, "sample_buffer: %s: boost charge at %g V is not positive", path, table_x[CHARGE][i]);
    endtask

    initial begin
        string path;
        real   step_error;
        step_error = 0.0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "sample_buffer: no +params=FILE given");
        load(path);
        if ($value$plusargs("tolerance=%f", step_error) && !(step_error > 0.0 && step_error < 1.0e-3))
            $fatal(1, "sample_buffer: +tolerance=%g is not between 0 and 1 mV", step_error);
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
        if (source_ohm <= 0.0 || c_miller <= 0.0 || dc_gain <= 0.0 ||
            c_tail <= 0.0 || fold_limit <= 0.0)
            $fatal(1, "sample_buffer: %s: a resistance, capacitance, gain or current is not positive", path);
        if (lookup(BOOST, PIN, 0.0, 1'b0) > BOOST_REST || lookup(BOOST, PIN, 0.0, 1'b0) < -BOOST_REST)
            $fatal(1, "sample_buffer: %s: slew boost is not off at balance", path);
        c_balance = lookup(INPUT, PIN, 0.0, 1'b0);
        tolerance = step_error > 0.0 ? step_error : TOLERANCE;
        loaded    = 1'b1;
    end

    //--------------------------------------------------------------------------
    // Table lookup, linear, held at both ends
    //--------------------------------------------------------------------------
    // Each table keeps the interval and share of its last lookup in one of two
    // slots, one for the input side and one for the output side. A point moves
    // little from one step to the next, and the second column of a table is
    // read at the point of the first, so most lookups search little or not at
    // all.
    function automatic real lookup(input int which, input bit side, input real x, input bit third);
        int i;
        if (x != seen[which][side]) begin
            i = hint[which][side];
            if (x <= table_x[which][0]) begin
                i = 0;
                fraction[which][side] = 0.0;
            end else if (x >= table_x[which][rows[which] - 1]) begin
                i = rows[which] - 2;
                fraction[which][side] = 1.0;
            end else begin
                while (i > 0 && table_x[which][i] > x) i--;
                while (table_x[which][i + 1] < x) i++;
                fraction[which][side] = (x - table_x[which][i]) / (table_x[which][i + 1] - table_x[which][i]);
            end
            hint[which][side] = i;
            seen[which][side] = x;
        end
        i = hint[which][side];
        if (third) return table_z[which][i] + fraction[which][side] * (table_z[which][i + 1] - table_z[which][i]);
        return table_y[which][i] + fraction[which][side] * (table_y[which][i + 1] - table_y[which][i]);
    endfunction

    function automatic real clip(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    function automatic real absolute(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------
    localparam int VIN     = 0;    // input node behind source_ohm
    localparam int GATE_PB = 1;    // shift chain gates, side b on vin
    localparam int GATE_NB = 2;
    localparam int GATE_PA = 3;    // shift chain gates, side a on out
    localparam int GATE_NA = 4;
    localparam int STAGE   = 5;    // Miller node
    localparam int LEVEL   = 6;    // output
    localparam int SPEED   = 7;    // slope of the output
    localparam int PRIMED  = 8;    // charge passed by the slew boost
    localparam int STATES  = 9;

    localparam real PI         = 3.14159265358979;
    localparam real MIN_SOURCE = 1.0e-9;    // A

    real state [STATES];
    real then;              // s, time of state
    real source;            // V, inp held over a step
    bit  started = 1'b0;

    //--------------------------------------------------------------------------
    // Slopes
    //--------------------------------------------------------------------------
    // The equations of the buffer, taken at the point at[]. Besides the slope
    // of every state they give the time constant with which vin and each chain
    // gate relax on their own, the pole pair, the loop time C_m / gm, and the
    // weight of each state's error as a voltage at the input.
    real at     [STATES];
    real slope  [STATES];
    real lag    [STATES];
    real weight [STATES];
    real omega, quality, loop_time;
    bit  boosting;

    task automatic derive;
        real vin, gate_pb, gate_nb, gate_pa, gate_na, stage, level, speed, primed;
        real static_pb, static_nb, static_pa, static_na;
        real c_pin, dvin, vcm, gm, aux_p, aux_n, lag_p, lag_n, drive, kick, up, down, boost, rate;

        vin     = at[VIN];
        gate_pb = at[GATE_PB];
        gate_nb = at[GATE_NB];
        gate_pa = at[GATE_PA];
        gate_na = at[GATE_NA];
        stage   = at[STAGE];
        level   = at[LEVEL];
        speed   = at[SPEED];
        primed  = at[PRIMED];

        // Input node behind the source resistance. The capacitance that the
        // pairs add away from balance lies between inp and out; its share at
        // balance is inside the measured loop gain, so only the change counts.
        c_pin = lookup(INPUT, PIN, vin - level, 1'b0);
        dvin  = ((source - vin) / source_ohm + (c_pin - c_balance) * speed) / c_pin;

        // main pairs on the pins, auxiliary pairs on the lag of their chains
        static_pb = lookup(STATIC, PIN, vin, 1'b0);
        static_nb = lookup(STATIC, PIN, vin, 1'b1);
        static_pa = lookup(STATIC, OUT, level, 1'b0);
        static_na = lookup(STATIC, OUT, level, 1'b1);
        vcm   = clip(vin, in_gap_low, vdd - in_gap_high);
        gm    = lookup(GM, PIN, vcm, 1'b0);
        aux_p = lookup(AUX, PIN, vcm, 1'b0);
        aux_n = lookup(AUX, PIN, vcm, 1'b1);
        lag_p = (gate_pb - static_pb) - (gate_pa - static_pa);
        lag_n = (gate_nb - static_nb) - (gate_na - static_na);
        drive = gm * (vcm + offset - level - stage / dc_gain) + aux_p * lag_p + aux_n * lag_n;

        // tail currents of the steered pairs, less what their tail nodes take
        kick = c_tail * (dvin - speed);
        up   = lookup(TAIL, PIN, vin, 1'b0) + lookup(TAIL, OUT, level, 1'b1) + kick;
        down = lookup(TAIL, PIN, vin, 1'b1) + lookup(TAIL, OUT, level, 1'b0) - kick;
        if (down > fold_limit) down = fold_limit;

        // The slew boost pulls both gates down while the input runs a
        // threshold above the output and pushes them up while it runs below.
        // It acts only once it has passed its turn-on charge, which its
        // sense device spends on the mirror's diode node and which grows
        // with the drive.
        boost = lookup(BOOST, PIN, vin - level, 1'b0);
        if (primed >= lookup(CHARGE, PIN, vin - level, 1'b0)) begin
            if (boost > 0.0) up   = up + boost;
            else             down = down - boost;
        end

        // A tail node that moves faster than its current allows leaves its
        // pair nothing to steer; the floor keeps the division defined.
        if (up < MIN_SOURCE) up = MIN_SOURCE;
        if (down < MIN_SOURCE) down = MIN_SOURCE;
        if (drive > 0.0) rate = up / c_miller * $tanh(drive / up);
        else             rate = down / c_miller * $tanh(drive / down);

        // input node
        lag[VIN]    = source_ohm * c_pin;
        slope[VIN]  = dvin;
        weight[VIN] = 1.0;

        // shift chains, each following its static gate level
        lag[GATE_PB]    = lookup(CHAIN_P, PIN, gate_pb, 1'b0);
        lag[GATE_NB]    = lookup(CHAIN_N, PIN, gate_nb, 1'b0);
        lag[GATE_PA]    = lookup(CHAIN_P, OUT, gate_pa, 1'b0);
        lag[GATE_NA]    = lookup(CHAIN_N, OUT, gate_na, 1'b0);
        slope[GATE_PB]  = lookup(CHAIN_P, PIN, static_pb, 1'b1) * dvin  + (static_pb - gate_pb) / lag[GATE_PB];
        slope[GATE_NB]  = lookup(CHAIN_N, PIN, static_nb, 1'b1) * dvin  + (static_nb - gate_nb) / lag[GATE_NB];
        slope[GATE_PA]  = lookup(CHAIN_P, OUT, static_pa, 1'b1) * speed + (static_pa - gate_pa) / lag[GATE_PA];
        slope[GATE_NA]  = lookup(CHAIN_N, OUT, static_na, 1'b1) * speed + (static_na - gate_na) / lag[GATE_NA];
        weight[GATE_PB] = aux_p / gm;
        weight[GATE_NB] = aux_n / gm;
        weight[GATE_PA] = aux_p / gm;
        weight[GATE_NA] = aux_n / gm;

        // Miller node
        loop_time     = c_miller / gm;
        slope[STAGE]  = rate;
        weight[STAGE] = 1.0;

        // pole pair from the Miller node to the output
        omega         = 2.0 * PI * lookup(PAIR, PIN, vcm, 1'b0);
        quality       = lookup(PAIR, PIN, vcm, 1'b1);
        slope[LEVEL]  = speed;
        slope[SPEED]  = omega * omega * (stage - level) - omega / quality * speed;
        weight[LEVEL] = 1.0;
        weight[SPEED] = 0.0;

        // boost charge, cleared once the boost is back at rest
        boosting       = boost > BOOST_REST || boost < -BOOST_REST;
        slope[PRIMED]  = boosting ? absolute(boost) : 0.0;
        weight[PRIMED] = 0.0;
    endtask

    //--------------------------------------------------------------------------
    // Integrator
    //--------------------------------------------------------------------------
    // A step takes the slopes at its start, its midpoint and its end. vin and
    // the chain gates relax exponentially toward their targets, the pole pair
    // is solved exactly for the Miller node ramping through the step, and the
    // Miller node and the boost charge move on the midpoint slope. The same
    // step by the trapezoid rule on the start and end slopes gives the error.
    localparam real CHAIN_SHARE = 0.1;       // weight of a chain gate's error beyond its pull
    localparam real BEND_SHARE  = 0.003;     // of the distance to settle, line error of a step
    localparam real REST        = 1.0e-6;    // V, travel left in a settled part
    localparam real STEP_MIN    = 2.0e-12;   // s
    localparam real STEP_MAX    = 20.0e-9;   // s
    localparam real STEP_WAKE   = 10.0e-12;  // s, first step after a change of inp or vdd
    localparam real STRETCH     = 2.0;       // longest step, in units of 1 / omega
    localparam real CHAIN_REACH = 2.0;       // step of the chains alone, in their slowest time constant

    real first        [STATES];   // slopes at state
    real first_lag    [STATES];
    real first_weight [STATES];
    real first_omega, first_quality, first_loop;
    bit  first_boosting;
    real next  [STATES];          // state at the end of a step
    real guess [STATES];          // the same by the trapezoid rule
    real step;                    // s, length of the next step

    // y moved by h on the slope f taken at y + shift, for a state relaxing with tau
    function automatic real relaxed(input real y, input real f, input real tau, input real shift, input real h);
        real x, share;
        x     = h / tau;
        share = x < 1.0e-4 ? 1.0 - x / 2.0 : (1.0 - $exp(-x)) / x;
        return y + h * share * (f + shift / tau);
    endfunction

    // the same with the target moving linearly from slope f at y to f_end at y_end
    function automatic real relaxed_linear(input real y, input real f, input real y_end, input real f_end,
                                           input real tau, input real h);
        real x, share;
        x     = h / tau;
        share = x < 1.0e-4 ? 1.0 - x / 2.0 : (1.0 - $exp(-x)) / x;
        return y + tau * f * x * share + (y_end + tau * f_end - y - tau * f) * (1.0 - share);
    endfunction

    // The pole pair over h with its input ramping from base at rate. The ramp
    // is followed at base + rate (t - 1 / (w q)); the rest decays as a damped
    // oscillation or as two real poles.
    task automatic pair(input real h, input real base, input real rate, input real w, input real q,
                        inout real level, inout real speed);
        real alpha, beta, decay, even, odd, error, drift, fast, slow;
        alpha = w / (2.0 * q);
        beta  = w * w - alpha * alpha;
        decay = $exp(-alpha * h);
        if (beta > 0.0) begin
            beta = $sqrt(beta);
            even = decay * $cos(beta * h);
            odd  = decay * $sin(beta * h) / beta;
        end else begin
            beta = $sqrt(-beta);
            if (beta * h < 1.0e-6) begin
                even = decay;
                odd  = decay * h;
            end else begin
                fast = $exp(-(alpha + beta) * h);
                slow = $exp(-(alpha - beta) * h);
                even = (slow + fast) / 2.0;
                odd  = (slow - fast) / (2.0 * beta);
            end
        end
        error = level - (base - rate / (w * q));
        drift = speed - rate;
        level = base + rate * (h - 1.0 / (w * q)) + error * (even + alpha * odd) + drift * odd;
        speed = rate + drift * (even - alpha * odd) - w * w * error * odd;
    endtask

    // Miller node and output inside the swing
    task automatic bound(inout real stage, inout real level, inout real speed);
        real low, high;
        low   = out_gap_low;
        high  = vdd - out_gap_high;
        stage = clip(stage, low, high);
        if (level < low || level > high) begin
            level = clip(level, low, high);
            speed = 0.0;
        end
    endtask

    task automatic keep_first;
        for (int i = 0; i < STATES; i++) begin
            first[i]        = slope[i];
            first_lag[i]    = lag[i];
            first_weight[i] = weight[i];
        end
        first_omega    = omega;
        first_quality  = quality;
        first_loop     = loop_time;
        first_boosting = boosting;
    endtask

    task automatic take_first;
        for (int i = 0; i < STATES; i++) at[i] = state[i];
        derive;
        keep_first;
    endtask

    // next[] is state moved by h, and slope[] holds the slopes there
    task automatic midpoint_step(input real h, output real error);
        real difference;

        // half step on the start slopes
        for (int i = VIN; i <= GATE_NA; i++)
            at[i] = relaxed(state[i], first[i], first_lag[i], 0.0, h / 2.0);
        at[STAGE]  = state[STAGE] + first[STAGE] * h / 2.0;
        at[LEVEL]  = state[LEVEL];
        at[SPEED]  = state[SPEED];
        pair(h / 2.0, state[STAGE], first[STAGE], first_omega, first_quality, at[LEVEL], at[SPEED]);
        at[PRIMED] = first_boosting ? state[PRIMED] + first[PRIMED] * h / 2.0 : 0.0;
        bound(at[STAGE], at[LEVEL], at[SPEED]);
        derive;

        // whole step on the midpoint slopes
        for (int i = VIN; i <= GATE_NA; i++)
            next[i] = relaxed(state[i], slope[i], lag[i], at[i] - state[i], h);
        next[STAGE]  = state[STAGE] + slope[STAGE] * h;
        next[LEVEL]  = state[LEVEL];
        next[SPEED]  = state[SPEED];
        pair(h, state[STAGE], slope[STAGE], omega, quality, next[LEVEL], next[SPEED]);
        next[PRIMED] = boosting ? state[PRIMED] + slope[PRIMED] * h : 0.0;
        bound(next[STAGE], next[LEVEL], next[SPEED]);
        for (int i = 0; i < STATES; i++) at[i] = next[i];
        derive;

        // trapezoid rule
        for (int i = VIN; i <= GATE_NA; i++)
            guess[i] = relaxed_linear(state[i], first[i], next[i], slope[i], first_lag[i], h);
        guess[STAGE] = state[STAGE] + (first[STAGE] + slope[STAGE]) * h / 2.0;
        guess[LEVEL] = state[LEVEL];
        guess[SPEED] = state[SPEED];
        pair(h, state[STAGE], (first[STAGE] + slope[STAGE]) / 2.0, first_omega, first_quality,
             guess[LEVEL], guess[SPEED]);
        bound(guess[STAGE], guess[LEVEL], guess[SPEED]);

        // A chain gate keeps its error for its own time constant, long after
        // the step, so its error counts even where its pair has no gm.
        error = 0.0;
        for (int i = VIN; i <= LEVEL; i++) begin
            difference = absolute(next[i] - guess[i]) * first_weight[i];
            if (i >= GATE_PB && i <= GATE_NA)
                difference = difference + absolute(next[i] - guess[i]) * CHAIN_SHARE;
            if (difference > error) error = difference;
        end
    endtask

    // Length of the step after one of h with error, which grows as h cubed.
    // The output is recorded once a step and read as a straight line between
    // steps. The ringing of the pole pair and the approach of the loop bend it
    // away from that line, so the step also keeps the bend within the tolerance
    // and a small share of the distance still to settle.
    function automatic real resized(input real h, input real error);
        real scale, longest, ringing, distance, bend, allowed;
        scale = error > 0.0 ? 0.9 * $pow(tolerance / error, 1.0 / 3.0) : 3.0;
        scale = clip(scale, 0.2, 3.0);

        ringing  = absolute(state[LEVEL] - state[STAGE] + first[STAGE] / (first_omega * first_quality))
                 + absolute(state[SPEED] - first[STAGE]) / first_omega;
        distance = absolute(state[VIN] + offset - state[LEVEL]);
        bend     = first_omega * first_omega * ringing + distance / (first_loop * first_loop);
        allowed  = tolerance + BEND_SHARE * distance;

        longest = STRETCH / first_omega;
        if (longest > STEP_MAX) longest = STEP_MAX;
        if (bend * longest * longest > 8.0 * allowed) longest = $sqrt(8.0 * allowed / bend);
        if (longest < STEP_MIN) longest = STEP_MIN;
        return clip(h * scale, STEP_MIN, longest);
    endfunction

    // The span from the last wake to this one is integrated to its end; a
    // step whose error is too large is redone in parts.
    task automatic advance(input real span);
        real rest, h, error;
        rest = span;
        h    = span;
        while (rest > 0.0) begin
            if (h > rest) h = rest;
            midpoint_step(h, error);
            if (error > 2.0 * tolerance && h > STEP_MIN) begin
                h = resized(h, error);
                continue;
            end
            for (int i = 0; i < STATES; i++) state[i] = next[i];
            keep_first;
            rest = rest - h;
            if (h > step / 2.0) step = resized(h, error);
            h = step;
        end
    endtask

    // chain gates alone, with vin and the loop at rest
    task automatic relax(input real span);
        for (int i = GATE_PB; i <= GATE_NA; i++)
            state[i] = relaxed(state[i], first[i], first_lag[i], 0.0, span);
    endtask

    function automatic real chain_step;
        real longest;
        longest = 0.0;
        for (int i = GATE_PB; i <= GATE_NA; i++)
            if (first_lag[i] > longest) longest = first_lag[i];
        return CHAIN_REACH * longest;
    endfunction

    // Travel left in the loop, with the chains counted by their pull on the
    // drive. A running boost keeps the loop moving.
    function automatic bit loop_settled;
        real travel;
        travel = absolute(first[VIN]) * first_lag[VIN] + absolute(first[STAGE]) * first_loop
               + absolute(state[SPEED]) / first_omega + absolute(first[SPEED]) / (first_omega * first_omega);
        for (int i = GATE_PB; i <= GATE_NA; i++)
            travel = travel + first_weight[i] * absolute(first[i]) * first_lag[i];
        return travel < REST && !first_boosting;
    endfunction

    function automatic bit chains_settled;
        real travel;
        travel = 0.0;
        for (int i = GATE_PB; i <= GATE_NA; i++)
            travel = travel + absolute(first[i]) * first_lag[i];
        return travel < REST;
    endfunction

    //--------------------------------------------------------------------------
    // Event loop
    //--------------------------------------------------------------------------
    // While en is high the model steps, then steps its chain gates alone once
    // the loop has settled, and sleeps once they have settled too. A change of
    // inp, en or vdd wakes it and ends the step early.
    localparam int MOVING   = 0;
    localparam int RELAXING = 1;
    localparam int ASLEEP   = 2;

    int mode = ASLEEP;

    initial begin
        real now, held_inp, held_vdd;
        bit  enabled;

        // operating point of the present input, once the supply is up
        wait (loaded && vdd > 0.0);
        source         = inp;
        state[VIN]     = inp;
        state[GATE_PB] = lookup(STATIC, PIN, inp, 1'b0);
        state[GATE_NB] = lookup(STATIC, PIN, inp, 1'b1);
        state[GATE_PA] = lookup(STATIC, PIN, inp, 1'b0);
        state[GATE_NA] = lookup(STATIC, PIN, inp, 1'b1);
        state[STAGE]   = clip(inp, in_gap_low, vdd - in_gap_high) + offset;
        state[LEVEL]   = clip(inp, in_gap_low, vdd - in_gap_high) + offset;
        state[SPEED]   = 0.0;
        state[PRIMED]  = 0.0;
        then     = $realtime;
        then     = then * 1.0e-9;
        step     = STEP_WAKE;
        enabled  = en === 1'b1;
        held_vdd = vdd;
        started  = 1'b1;
        take_first;
        mode = MOVING;

        forever begin
            held_inp = inp;
            if (mode == ASLEEP || !enabled) @(inp or en or vdd);
            else begin
                fork
                    /* verilator lint_off ZERODLY */
                    #((mode == MOVING ? step : chain_step()) * 1.0e9);
                    /* verilator lint_on ZERODLY */
                    @(inp or en or vdd);
                join_any
                disable fork;
            end

            // $realtime is read into now before it is scaled, because in a
            // product Verilator 5.046 truncates it to whole time units.
            now = $realtime;
            now = now * 1.0e-9;
            if (enabled && mode == MOVING)   advance(now - then);
            if (enabled && mode == RELAXING) relax(now - then);
            then    = now;
            enabled = en === 1'b1;

            // slopes at the new state, where the step has not left them
            if (inp != held_inp || vdd != held_vdd || mode != MOVING) begin
                if (inp != held_inp || vdd != held_vdd) step = STEP_WAKE;
                source   = inp;
                held_vdd = vdd;
                take_first;
            end

            if (!loop_settled())        mode = MOVING;
            else if (!chains_settled()) mode = RELAXING;
            else                        mode = ASLEEP;
        end
    end

    // held while en is low
    assign out = started ? state[LEVEL] : 0.0;

endmodule
