// Divider model for the settling run
`timescale 1ps / 1ps
module settle_cosim #(
    parameter int INT  = 24,
    parameter int FRAC = 2048
) (
    input  logic [1:0] in,
    output logic [4:0] out
);

    logic       vco, rst_n, fdiv;
    logic [4:0] count, next_count, modulus;
    logic [3:0] p;
    logic signed [3:0] y;

    assign vco = in[0];
    assign rst_n = in[1];
    assign out = {fdiv, p};

    modulator sigma_delta (
        .fdiv     (fdiv),
        .rst_n    (rst_n),
        .int_word (INT[4:0]),
        .frac     (FRAC[19:0]),
        .tv_plain (1'b0),
        .p        (p),
        .y        (y)
    );

    assign next_count = (count >= modulus - 5'd1) ? 5'd0 : count + 5'd1;

    // Count oscillator cycles, starting so that the first edge after reset begins a full cycle
    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 5'd23;
            modulus <= 5'd24;
            fdiv    <= 1'b0;
        end else begin
            if (count == 5'd8)
                modulus <= 5'd16 + {1'b0, p};
            count <= next_count;
            fdiv  <= next_count < (modulus >> 1);
        end
    end

endmodule
