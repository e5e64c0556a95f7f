`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic       ph1, rst_n, run;
    logic       test, valid, done;
    logic [8:1] tup, tdn;
    logic [2:0] reading;
    integer     unknowns, samples;

    sequencer dut (.*);

    // count every output bit that is not 0 or 1
    task check(input [127:0] when);
        logic [20:0] outputs;
        begin
            outputs = {test, tup, tdn, reading, valid, done};
            samples = samples + 1;
            for (int bit_index = 0; bit_index < 21; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    unknowns = unknowns + 1;
                    $display("unknown output bit %0d %0s at %0t", bit_index, when, $time);
                end
        end
    endtask

    task cycle();
        begin
            #25 ph1 = 1'b1;
            #50 ph1 = 1'b0;
            #25;
        end
    endtask

    initial begin
        unknowns = 0;
        samples = 0;

        // unknown start: reset, run and the flip-flops undriven while the clock runs
        ph1 = 1'b0;
        rst_n = 1'bx;
        run = 1'bx;
        repeat (3) cycle();

        // reset with the clock stopped, then with it running
        rst_n = 1'b0;
        #1 check("in reset");
        run = 1'b0;
        repeat (2) begin
            cycle();
            check("in reset, clocked");
        end

        rst_n = 1'b1;
        repeat (4) begin
            cycle();
            check("after reset");
        end

        // and through one whole sequence
        run = 1'b1;
        repeat (40) begin
            cycle();
            check("running");
        end
        run = 1'b0;
        repeat (2) begin
            cycle();
            check("after run fell");
        end

        if (samples != 49) $fatal(1, "reset test ended early after %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
