// Sign generator LFSR
`timescale 1ns / 1ps

module lfsr (
    input  logic        fdiv,
    input  logic        rst_n,
    output logic [10:0] state
);

    // Step x^11 + x^9 + 1 from seed 1, period 2047
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n)
            state <= 11'd1;
        else
            state <= {state[9:0], state[10] ^ state[8]};
    end

endmodule
