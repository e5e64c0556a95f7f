`timescale 1ns / 1ps

// behavioural stage in test mode
module stage_model #(
    parameter real PERIOD = 100.0,
    parameter real GAP = 1.5,
    parameter real INPUT = 0.2,
    parameter real OFFSET = 1.7e-3
) (
    input  logic       test,
    input  logic [8:1] tup,
    input  logic [8:1] tdn,
    output logic       ph1,
    output logic       ph2,
    output real        residue
);

    localparam real FEEDBACK = 125.0e-15;
    localparam real SPAN = 0.5;

    // unit capacitances with their errors; unit 8 is the reference
    real capacitance [1:8] = '{
        125.0e-15 * (1.0 + 1.2e-3),
        125.0e-15 * (1.0 - 0.8e-3),
        125.0e-15 * (1.0 + 2.1e-3),
        125.0e-15 * (1.0 - 1.5e-3),
        125.0e-15 * (1.0 + 0.4e-3),
        125.0e-15 * (1.0 - 2.7e-3),
        125.0e-15 * (1.0 + 0.9e-3),
        125.0e-15 * (1.0 + 0.6e-3)
    };

    real sampled;

    // ratio that a reading of unit k must recover: (C_k - C_8) / C_f
    function automatic real unit_error(input int unit);
        return (capacitance[unit] - capacitance[8]) / FEEDBACK;
    endfunction

    // non-overlapping phases, ph1 high while sampling
    initial begin
        ph1 = 1'b0;
        ph2 = 1'b0;
        residue = 0.0;
        #(PERIOD / 4);
        forever begin
            ph1 = 1'b1;
            #(PERIOD / 2 - GAP);
            ph1 = 1'b0;
            #(GAP);
            ph2 = 1'b1;
            #(PERIOD / 2 - 2 * GAP);
            ph2 = 1'b0;
            #(GAP);
        end
    end

    // in test mode every unit samples the common mode instead of the input
    always @(negedge ph1) sampled = test ? 0.0 : INPUT;

    // the test drives act only in test mode; a unit driven both ways counts as neither
    always @(negedge ph2) begin
        real charge;
        charge = 0.0;
        if (test)
            for (int unit = 1; unit <= 8; unit++)
                if (tup[unit] != tdn[unit])
                    charge += (tup[unit] ? 1.0 : -1.0) * capacitance[unit];
        residue = 8.0 * sampled - charge / FEEDBACK * SPAN + OFFSET;
    end

endmodule
