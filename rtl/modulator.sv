// Time-variant MASH-111 modulator
`timescale 1ns / 1ps

module modulator (
    input  logic              fdiv,
    input  logic              rst_n,
    input  logic [4:0]        int_word,
    input  logic [19:0]       frac,
    output logic [3:0]        p,
    output logic signed [3:0] y
);

    localparam int Width = 20;
    localparam logic signed [21:0] MidScale = 22'sd524288;
    localparam logic signed [21:0] ResidueMax = 22'sd1048575;

    // Scale a residue about mid-scale, by 1 + 2^-12 for sign 1 and 1 - 2^-12 for sign 0
    function automatic logic [Width-1:0] scale_error(input logic [Width-1:0] error,
                                                     input logic sign);
        logic signed [21:0] wide;
        logic signed [21:0] step;
        logic signed [21:0] scaled;
        wide = $signed({2'b00, error});
        step = (wide - MidScale) >>> 12;
        scaled = sign ? wide + step : wide - step;

        // Clip so that the next carry stays 0 or 1
        if (scaled < 0)
            return '0;
        else if (scaled > ResidueMax)
            return '1;
        else
            return scaled[Width-1:0];
    endfunction

    logic [1:0]       reset_sync;
    logic             run_n;
    logic [10:0]      lfsr_state;
    logic [Width-1:0] residue1, residue2, residue3;
    logic [Width:0]   sum1, sum2, sum3;
    logic             carry2_last, carry3_last, carry3_before;
    logic signed [3:0] y_next;
    logic signed [5:0] p_next;

    // Release reset on fdiv
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    lfsr signs (
        .fdiv  (fdiv),
        .rst_n (run_n),
        .state (lfsr_state)
    );

    // Accumulate the fraction, then each stage's unscaled error
    assign sum1 = {1'b0, frac} + {1'b0, residue1};
    assign sum2 = {1'b0, sum1[Width-1:0]} + {1'b0, residue2};
    assign sum3 = {1'b0, sum2[Width-1:0]} + {1'b0, residue3};

    // Combine carries through (1 - z^-1) and (1 - z^-1)^2
    assign y_next = $signed({3'b000, sum1[Width]})
                  + $signed({3'b000, sum2[Width]}) - $signed({3'b000, carry2_last})
                  + $signed({3'b000, sum3[Width]}) - $signed({2'b00, carry3_last, 1'b0})
                  + $signed({3'b000, carry3_before});

    assign p_next = $signed({1'b0, int_word}) + $signed({{2{y_next[3]}}, y_next}) - 6'sd16;

    // Store scaled residues with stage signs from taps 0, 5 and 10
    always_ff @(posedge fdiv or negedge run_n) begin
        if (!run_n) begin
            residue1      <= '0;
            residue2      <= '0;
            residue3      <= '0;
            carry2_last   <= 1'b0;
            carry3_last   <= 1'b0;
            carry3_before <= 1'b0;
            y             <= '0;
            // Hold modulus 24 in reset so that the asynchronous load stays a constant
            p             <= 4'd8;
        end else begin
            residue1      <= scale_error(sum1[Width-1:0], lfsr_state[0]);
            residue2      <= scale_error(sum2[Width-1:0], lfsr_state[5]);
            residue3      <= scale_error(sum3[Width-1:0], lfsr_state[10]);
            carry2_last   <= sum2[Width];
            carry3_last   <= sum3[Width];
            carry3_before <= carry3_last;
            y             <= y_next;
            p             <= p_next[3:0];
        end
    end

endmodule
