`timescale 1ns / 1ps

// d_cosim takes the top module's ports in order, so every pin is a scalar here
module testmode_sequencer (
    input  logic ph1,
    input  logic rst_n,
    input  logic run,
    output logic test,
    output logic tup1, tup2, tup3, tup4, tup5, tup6, tup7, tup8,
    output logic tdn1, tdn2, tdn3, tdn4, tdn5, tdn6, tdn7, tdn8
);

    logic [8:1] tup, tdn;
    logic [2:0] reading;
    logic valid, done;

    // one conversion a reading, so that the bench holds the offset and seven units in eight cycles
    sequencer #(.WARMUP(2), .HOLD(1)) sequence_logic (
        .ph1, .rst_n, .run, .test, .tup, .tdn, .reading, .valid, .done
    );

    assign {tup8, tup7, tup6, tup5, tup4, tup3, tup2, tup1} = tup;
    assign {tdn8, tdn7, tdn6, tdn5, tdn4, tdn3, tdn2, tdn1} = tdn;

endmodule
