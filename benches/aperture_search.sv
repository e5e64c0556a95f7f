`timescale 1ns / 1ps

// d_cosim takes the ports in order and each vector from its left index, so q1 comes first and
// the phase code from its sign bit
module aperture_search (
    input  logic        sample,
    input  logic        strobe,
    input  logic [1:14] q,
    output logic [23:0] phase,
    output logic        cm_up,
    output logic        cm_down,
    output logic        done
);

    localparam real PI = 3.141592653589793;
    localparam real PERIOD = 100.0;
    localparam real AMPLITUDE = 0.5;
    localparam real PHASE_STEP = 2.0 * PI / 65536.0;
    // The array's sample, read back from the residue, lands up to 0.1 mV off the probe's level
    // from probe to probe (the code's step error and the settling), so the search closes 0.12 mV
    // inside the 0.5 mV that the bench must resolve.
    localparam real RESOLUTION = 0.38e-3;
    localparam real REACH = 0.031;
    localparam int PROBES = 16;
    localparam int CLASSES = 12;
    // the warm-up sample is placed from the bench clock's first falling edge
    localparam real FIRST_EDGE = 50.0;
    // first guess, in ns, of how far ahead of the sampling edge the comparators take the input,
    // for the classes that no earlier class guesses
    localparam real PRIOR_LEAD = 0.4;

    // classes in pairs that alternate, so that each probe follows one of the opposite sign
    int comparator [CLASSES] = '{8, 1, 8, 1, 8, 1, 8, 1, 8, 1, 8, 1};
    bit rising [CLASSES] = '{1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1};
    int common_mode [CLASSES] = '{0, 0, 0, 0, -1, -1, -1, -1, 1, 1, 1, 1};

    // first guess of a class's error: sign x error[base] + gain x (error[from] - error[to]), or
    // the prior lead where there is no base
    int base [CLASSES] = '{-1, -1, 0, 1, 0, 1, 2, 3, 0, 1, 2, 3};
    real base_sign [CLASSES] = '{0.0, 0.0, -1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    int shift_from [CLASSES] = '{-1, -1, -1, 0, -1, -1, 4, 5, -1, -1, 8, 9};
    int shift_to [CLASSES] = '{-1, -1, -1, 2, -1, -1, 0, 1, -1, -1, 0, 1};
    real shift_gain [CLASSES];
    // first gallop step in RESOLUTION: wide where the guess is poor, as for the outer
    // comparator's first direction at 0.57 and 0.63 V, whose threshold moves with the common mode
    int reach_steps [CLASSES] = '{2, 2, 2, 1, 1, 4, 1, 1, 1, 4, 1, 1};

    real low [CLASSES], high [CLASSES], step [CLASSES], error [CLASSES];
    bit has_low [CLASSES], has_high [CLASSES], started [CLASSES], finished [CLASSES];
    int probes [CLASSES];

    real first_sample, theta, probe;
    int conversion, probed, pair, turn;
    bit closing;

    function automatic real threshold(input int k);
        return (2.0 * k - 15.0) / 32.0;
    endfunction

    function automatic real slope_of(input int k);
        return $sqrt(1.0 - (threshold(k) / AMPLITUDE) ** 2);
    endfunction

    // the phase that puts the sine on level at time, rising or falling, nearest the present one
    function automatic real phase_for(input real level, input bit up, input real at);
        real psi, target;
        psi = up ? $asin(level / AMPLITUDE) : PI - $asin(level / AMPLITUDE);
        target = psi - PI * at / PERIOD;
        return target + 2.0 * PI * $floor((theta - target) / (2.0 * PI) + 0.5);
    endfunction

    function automatic void set_phase(input real value);
        int code;
        code = int'($floor(value / PHASE_STEP + 0.5));
        theta = code * PHASE_STEP;
        phase = code[23:0];
    endfunction

    function automatic void start(input int c);
        real guess;
        guess = 0.0;
        if (base[c] >= 0) guess += base_sign[c] * error[base[c]];
        else guess = (rising[c] ? 1.0 : -1.0) * PRIOR_LEAD * PI * AMPLITUDE / PERIOD
                     * slope_of(comparator[c]);
        if (shift_from[c] >= 0) guess += shift_gain[c] * (error[shift_from[c]] - error[shift_to[c]]);
        probe = threshold(comparator[c]) + guess;
        step[c] = reach_steps[c] * RESOLUTION;
        started[c] = 1;
    endfunction

    // one decision; the bracket closes to RESOLUTION, or gallops outward from a one-sided bound
    function automatic void update(input int c, input real level, input bit above);
        real centre;
        centre = threshold(comparator[c]);
        probes[c]++;
        if (above) begin
            high[c] = level;
            has_high[c] = 1;
        end else begin
            low[c] = level;
            has_low[c] = 1;
        end
        if (has_low[c] && has_high[c]) error[c] = (low[c] + high[c]) / 2.0 - centre;
        else error[c] = level - centre;
        if (has_low[c] && has_high[c] && high[c] - low[c] <= RESOLUTION) finished[c] = 1;
        if (probes[c] >= PROBES) finished[c] = 1;
        if (!has_low[c] && high[c] <= centre - REACH) finished[c] = 1;
        if (!has_high[c] && low[c] >= centre + REACH) finished[c] = 1;
        $display("aperture probe %0d: class %0d comparator %0d %s, common mode %0d, %.3f mV, %s",
                 conversion, c, comparator[c], rising[c] ? "rising" : "falling", common_mode[c],
                 (level - centre) * 1e3, above ? "above" : "below");
    endfunction

    function automatic real next_level(input int c);
        real centre, level;
        centre = threshold(comparator[c]);
        if (has_low[c] && has_high[c]) return (low[c] + high[c]) / 2.0;
        if (has_high[c]) begin
            level = high[c] - step[c];
            step[c] *= 2.0;
            return level > centre - REACH ? level : centre - REACH;
        end
        level = low[c] + step[c];
        step[c] *= 2.0;
        return level < centre + REACH ? level : centre + REACH;
    endfunction

    // the pair's other class while both search, else the one left, else the next pair
    function automatic int choose();
        int first, second;
        while (pair < CLASSES / 2) begin
            first = 2 * pair + turn;
            second = 2 * pair + 1 - turn;
            if (!finished[first]) begin
                turn = 1 - turn;
                return first;
            end
            if (!finished[second]) return second;
            pair++;
            turn = 0;
        end
        return -1;
    endfunction

    initial begin
        for (int c = 0; c < CLASSES; c++) begin
            shift_gain[c] = 1.0;
            has_low[c] = 0;
            has_high[c] = 0;
            started[c] = 0;
            finished[c] = 0;
            probes[c] = 0;
            error[c] = 0.0;
        end
        shift_gain[3] = slope_of(1) / slope_of(8);
        conversion = 0;
        probed = -1;
        pair = 0;
        turn = 0;
        closing = 0;
        cm_up = 0;
        cm_down = 0;
        done = 0;
        theta = 0.0;
        // warm-up sample at the mirror of the first probe, as a sine at fs/2 gives it
        set_phase(phase_for(-threshold(comparator[0]), !rising[0], FIRST_EDGE));
    end

    always @(negedge sample) begin
        conversion++;
        if (conversion == 1) first_sample = $realtime;
    end

    // Outputs change only on an input edge. An output raised by a delay inside the search makes
    // d_cosim cut the analog step back to it, and where ngspice then shortens that step further,
    // Icarus is left ahead of it and a time reversal is logged as an error.
    always @(posedge strobe) begin
        if (conversion > 0) begin
            if (probed >= 0) update(probed, probe, q[comparator[probed]]);
            if (closing) done = 1;
            else next_probe();
        end
    end

    task automatic next_probe();
        int c;
        real at;
        c = choose();
        if (c < 0) begin
            // the last probe's residue is held in this conversion, so the run ends after the next
            closing = 1;
            probed = -1;
            return;
        end
        if (!started[c]) start(c);
        else probe = next_level(c);
        probed = c;
        at = first_sample + conversion * PERIOD;
        set_phase(phase_for(probe, rising[c], at));
        cm_up = common_mode[c] > 0;
        cm_down = common_mode[c] < 0;
    endtask

endmodule
