// Time-variant MASH-111 modulator
`timescale 1ns / 1ps

module modulator (
    input  logic              fdiv,
    input  logic              rst_n,
    input  logic [4:0]        int_word,
    input  logic [19:0]       frac,
    input  logic              tv_plain,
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

    logic [1:0]        reset_sync;
    logic              run_n;
    logic [10:0]       lfsr_state;
    logic [Width-1:0]  residue1, residue2, residue3;
    logic [Width-1:0]  scaled1;
    logic signed [8:0] term1, term1_last, term1_before;
    logic signed [22:0] sum1;
    logic signed [2:0] carry1;
    logic [Width:0]    sum2, sum3;
    logic              carry2_last, carry3_last, carry3_before;
    logic signed [4:0] y_next;
    logic signed [5:0] p_next;
    logic              y_outside;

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

    // Take back stage 1's term of two cycles ago
    // The sum spans -128 to 2^21 + 127 near fraction 1, so it needs 23 bits signed
    // and the carry is -1 to 2.
    assign sum1 = $signed({3'b000, frac}) + $signed({3'b000, residue1})
                - $signed({{14{term1_before[8]}}, term1_before});
    assign carry1 = sum1[22:20];

    // Accumulate each stage's unscaled error
    assign sum2 = {1'b0, sum1[Width-1:0]} + {1'b0, residue2};
    assign sum3 = {1'b0, sum2[Width-1:0]} + {1'b0, residue3};

    // Scale stage 1 and keep the term it added
    assign scaled1 = scale_error(sum1[Width-1:0], lfsr_state[0]);
    assign term1 = 9'($signed({1'b0, scaled1}) - $signed({1'b0, sum1[Width-1:0]}));

    // Combine carries through (1 - z^-1) and (1 - z^-1)^2
    assign y_next = $signed({{2{carry1[2]}}, carry1})
                  + $signed({4'b0000, sum2[Width]}) - $signed({4'b0000, carry2_last})
                  + $signed({4'b0000, sum3[Width]}) - $signed({3'b000, carry3_last, 1'b0})
                  + $signed({4'b0000, carry3_before});

    assign p_next = $signed({1'b0, int_word}) + $signed({y_next[4], y_next}) - 6'sd16;

    // Store scaled residues with stage signs from taps 0, 5 and 10
    always_ff @(posedge fdiv or negedge run_n) begin
        if (!run_n) begin
            residue1      <= '0;
            residue2      <= '0;
            residue3      <= '0;
            term1_last    <= '0;
            term1_before  <= '0;
            carry2_last   <= 1'b0;
            carry3_last   <= 1'b0;
            carry3_before <= 1'b0;
            y             <= '0;
            y_outside     <= 1'b0;
            // Hold modulus 24 in reset so that the asynchronous load stays a constant
            p             <= 4'd8;
        end else begin
            residue1      <= scaled1;
            residue2      <= scale_error(sum2[Width-1:0], lfsr_state[5]);
            residue3      <= scale_error(sum3[Width-1:0], lfsr_state[10]);
            term1_last    <= tv_plain ? 9'sd0 : term1;
            term1_before  <= term1_last;
            carry2_last   <= sum2[Width];
            carry3_last   <= sum3[Width];
            carry3_before <= carry3_last;
            y             <= y_next[3:0];
            y_outside     <= (y_next < -5'sd3) || (y_next > 5'sd4);
            p             <= p_next[3:0];
        end
    end

    // Flag an output outside -3 to +4 in simulation
`ifndef SYNTHESIS
    always @(posedge fdiv)
        if (y_outside)
            $error("modulator output %0d outside -3 to +4", y);
`endif

endmodule
