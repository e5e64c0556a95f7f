`timescale 1ns / 1ps

module sequencer_tb;

    localparam int PAIRS = 4;
    localparam int CYCLE_LIMIT = 1000;

    int   failures [PAIRS];
    logic finished [PAIRS];

    // the default pair, the shortest, and two with the warm-up longer or shorter than the hold
    sequencer_check #(.WARMUP(2), .HOLD(4)) pair0 (.failures(failures[0]), .finished(finished[0]));
    sequencer_check #(.WARMUP(1), .HOLD(1)) pair1 (.failures(failures[1]), .finished(finished[1]));
    sequencer_check #(.WARMUP(5), .HOLD(3)) pair2 (.failures(failures[2]), .finished(finished[2]));
    sequencer_check #(.WARMUP(3), .HOLD(9)) pair3 (.failures(failures[3]), .finished(finished[3]));

    initial begin
        int total;
        fork
            wait (finished[0] && finished[1] && finished[2] && finished[3]);
            #(CYCLE_LIMIT * 100.0);
        join_any
        disable fork;
        if (!(finished[0] && finished[1] && finished[2] && finished[3]))
            $fatal(1, "sequencer bench stopped at its cycle limit before the end");
        total = 0;
        foreach (failures[pair]) total += failures[pair];
        $display("failures = %0d", total);
        $finish;
    end

endmodule
