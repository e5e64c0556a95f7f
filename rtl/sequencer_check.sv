`timescale 1ns / 1ps

// tester and checks around one sequencer and its stage
module sequencer_check #(
    parameter int WARMUP = 2,
    parameter int HOLD = 4
) (
    output int   failures,
    output logic finished
);

    localparam int READINGS = 8;
    localparam int CYCLES = WARMUP + READINGS * HOLD + 4;
    localparam real SETTLE = 5.0;
    localparam real TOLERANCE = 1.0e-9;

    logic       ph1, ph2, rst_n, run;
    logic       test, valid, done;
    logic [8:1] tup, tdn;
    logic [2:0] reading;
    real        residue;

    sequencer #(.WARMUP(WARMUP), .HOLD(HOLD)) dut (.*);
    stage_model stage (.*);

    // one line per cycle, sampled as ph2 ends
    typedef struct {
        logic       test;
        logic [8:1] tup;
        logic [8:1] tdn;
        logic [2:0] reading;
        logic       valid;
        logic       done;
        real        residue;
    } cycle_t;

    cycle_t trace [CYCLES];
    int     length;
    real    last_rise;

    task automatic fail(input string message);
        failures++;
        $display("sequencer WARMUP=%0d HOLD=%0d: %s at %0t", WARMUP, HOLD, message, $time);
    endtask

    // outputs move only just after PH1 rises, while ph2 is off
    always @(posedge ph1) last_rise = $realtime;

    always @(test, tup, tdn, reading, valid, done) begin
        if (rst_n === 1'b1) begin
            if (ph2 !== 1'b0) fail("output changed while ph2 is high");
            else if (ph1 !== 1'b1 || $realtime - last_rise > SETTLE)
                fail("output changed away from the rising edge of PH1");
        end
        if ((tup & tdn) != '0) fail("a unit is driven up and down at once");
    end

    // tester drives its inputs in the middle of ph1
    task automatic next_cycle();
        @(posedge ph1);
        #(20);
    endtask

    task automatic expect_idle(input string when);
        if (test || valid || done || tup != '0 || tdn != '0)
            fail($sformatf("not idle %s", when));
    endtask

    // run the sequence until done and keep a cycle trace
    task automatic record();
        length = 0;
        run = 1'b1;
        while (length < CYCLES) begin
            @(negedge ph2);
            #(1);
            trace[length] = '{test, tup, tdn, reading, valid, done, residue};
            length++;
            if (done) break;
        end
        if (!trace[length - 1].done) fail("done never asserted");
    endtask

    // the readings' order, lengths, drives and the unit errors they give
    task automatic judge();
        int first_test, first_valid, last_valid, group, start;
        real offset, reading_sum [READINGS];
        int reading_length [READINGS];
        logic [8:1] expected_up;

        first_test = -1;
        first_valid = -1;
        last_valid = -1;
        for (int cycle = 0; cycle < length; cycle++) begin
            if (trace[cycle].test && first_test < 0) first_test = cycle;
            if (trace[cycle].valid && first_valid < 0) first_valid = cycle;
            if (trace[cycle].valid) last_valid = cycle;
        end
        if (first_valid < 0) begin
            fail("no reading");
            return;
        end
        if (first_test < 0 || first_test >= first_valid) fail("TEST not asserted before the first reading");
        else if (first_valid - first_test != WARMUP) fail("warm-up not WARMUP cycles long");

        foreach (reading_length[index]) begin
            reading_length[index] = 0;
            reading_sum[index] = 0.0;
        end
        group = 0;
        start = first_valid;
        for (int cycle = first_valid; cycle <= last_valid; cycle++) begin
            cycle_t line;
            line = trace[cycle];
            if (!line.valid) begin
                fail("gap between readings");
                continue;
            end
            if (!line.test) fail("TEST low during a reading");
            if (cycle > start && line.reading != trace[cycle - 1].reading) begin
                group++;
                start = cycle;
            end
            if (int'(line.reading) != group) begin
                fail($sformatf("reading %0d out of order", line.reading));
                continue;
            end
            expected_up = (group == 0) ? '0 : 8'(1) << (group - 1);
            if (line.tup != expected_up) fail($sformatf("wrong units up in reading %0d", group));
            if (line.tdn != ((group == 0) ? 8'h00 : 8'h80))
                fail($sformatf("wrong units down in reading %0d", group));
            reading_length[group]++;
            reading_sum[group] += line.residue;
        end
        foreach (reading_length[index])
            if (reading_length[index] != HOLD)
                fail($sformatf("reading %0d held %0d cycles", index, reading_length[index]));

        // unit 8 is down exactly while a unit is read
        for (int cycle = 0; cycle < length; cycle++)
            if (trace[cycle].tdn[8] != (trace[cycle].valid && trace[cycle].reading != 0))
                fail("unit 8 down outside a unit reading");

        if (!trace[length - 1].done || last_valid != length - 2) fail("done not right after the last reading");
        if (trace[length - 1].test) fail("TEST high with done");

        // offset first, then each unit against unit 8
        if (reading_length[0] == 0) return;
        offset = reading_sum[0] / reading_length[0];
        for (int unit = 1; unit < READINGS; unit++) begin
            real recovered;
            if (reading_length[unit] == 0) begin
                fail($sformatf("unit %0d never read", unit));
                continue;
            end
            recovered = -(reading_sum[unit] / reading_length[unit] - offset) / 0.5;
            if (recovered - stage.unit_error(unit) > TOLERANCE || stage.unit_error(unit) - recovered > TOLERANCE)
                fail($sformatf("unit %0d error %g, model %g", unit, recovered, stage.unit_error(unit)));
        end
    endtask

    // done holds while run stays high, then the sequencer returns to idle
    task automatic finish_run();
        for (int cycle = 0; cycle < 3; cycle++) begin
            next_cycle();
            if (!done || test || valid || tup != '0 || tdn != '0) fail("did not hold done while run is high");
        end
        run = 1'b0;
        next_cycle();
        next_cycle();
        expect_idle("after run fell");
    endtask

    initial begin
        failures = 0;
        finished = 1'b0;
        rst_n = 1'b0;
        run = 1'b0;
        next_cycle();
        next_cycle();
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 3; cycle++) begin
            next_cycle();
            expect_idle("after reset");
        end

        // first run, then a second after run falls
        repeat (2) begin
            record();
            judge();
            finish_run();
        end

        // reset during the third unit's reading, in ph2
        run = 1'b1;
        for (int cycle = 0; cycle < CYCLES && !(valid && reading == 3'd3); cycle++) next_cycle();
        if (!(valid && reading == 3'd3)) fail("third unit never read");
        @(posedge ph2);
        #(10);
        rst_n = 1'b0;
        #(1);
        expect_idle("in reset");
        if (reading != '0) fail("reading not cleared by reset");
        next_cycle();
        run = 1'b0;
        next_cycle();
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 3; cycle++) begin
            next_cycle();
            expect_idle("after a reset in mid-sequence");
        end

        // a whole run after that reset
        record();
        judge();
        finish_run();

        finished = 1'b1;
    end

endmodule
