`timescale 1ns / 1ps

module sequencer #(
    parameter int WARMUP = 2,
    parameter int HOLD = 4
) (
    input  logic       ph1,
    input  logic       rst_n,
    input  logic       run,
    output logic       test,
    output logic [8:1] tup,
    output logic [8:1] tdn,
    output logic [2:0] reading,
    output logic       valid,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, WARM, READ, DONE} state_t;

    localparam int COUNT_BITS = $clog2((WARMUP > HOLD ? WARMUP : HOLD) + 1);
    localparam logic [2:0] LAST_UNIT = 3'd7;

    state_t state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [2:0] reading_next;
    logic [8:1] tup_next;

    // next state
    always_comb begin
        state_next = state;
        count_next = count;
        reading_next = reading;
        case (state)
            IDLE:
                if (run) begin
                    state_next = WARM;
                    count_next = '0;
                    reading_next = '0;
                end
            WARM:
                if (count == COUNT_BITS'(WARMUP - 1)) begin
                    state_next = READ;
                    count_next = '0;
                end else begin
                    count_next = count + 1'b1;
                end
            READ:
                if (count == COUNT_BITS'(HOLD - 1)) begin
                    count_next = '0;
                    if (reading == LAST_UNIT) state_next = DONE;
                    else reading_next = reading + 1'b1;
                end else begin
                    count_next = count + 1'b1;
                end
            DONE:
                if (!run) state_next = IDLE;
            default:
                state_next = IDLE;
        endcase
    end

    // reading 0 is the offset with every unit at the common mode; reading k moves unit k up and
    // the reference unit 8 down
    always_comb begin
        tup_next = '0;
        if (state_next == READ && reading_next != 3'd0) tup_next[reading_next] = 1'b1;
    end

    // every output is a flip-flop on ph1, so the DAC drives move only while ph2 is off and never
    // carry a decode glitch
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            reading <= '0;
            test <= 1'b0;
            tup <= '0;
            tdn <= '0;
            valid <= 1'b0;
            done <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            reading <= reading_next;
            test <= (state_next == WARM) || (state_next == READ);
            tup <= tup_next;
            tdn <= {|tup_next, 7'b0};
            valid <= (state_next == READ);
            done <= (state_next == DONE);
        end
    end

endmodule
