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

    // Scale a residue about mid-scale, by 1 + 2^-12 for sign 1 and 1 - 2^-12 for sign 0
    // Return only the term t = e' - e, so that the stored error and its term are added
    // in the next cycle's sum rather than in this one.
    function automatic logic signed [8:0] scale_term(input logic [Width-1:0] error,
                                                     input logic sign);
        logic signed [21:0] wide;
        logic signed [21:0] step;
        logic signed [8:0]  term;
        logic signed [8:0]  below;
        logic signed [8:0]  above;
        wide = $signed({2'b00, error});
        step = (wide - MidScale) >>> 12;
        term = sign ? 9'(step) : 9'(-step);

        // Clip so that e + t stays within 0 to 2^20 - 1
        below = $signed({2'b00, error[6:0]});
        above = $signed({2'b00, ~error[6:0]});
        if (error[19:7] == '0 && term < -below)
            term = -below;
        else if (error[19:7] == '1 && term > above)
            term = above;
        return term;
    endfunction

    logic               run_n;
    logic [1:0]         filled;
    logic [10:0]        lfsr_state;
    logic               sign2, sign3_early, sign3;
    logic [Width-1:0]   error1_last, error2_last, error3_last;
    logic signed [8:0]  term1_last, term2_last, term3_last;
    logic signed [8:0]  take_last;
    logic [Width-1:0]   stage2_in, stage3_in;
    logic signed [22:0] sum1;
    logic signed [21:0] frac_less_take;
    logic signed [21:0] sum2, sum3;
    logic signed [8:0]  term1;
    logic signed [2:0]  carry1, carry1_d1, carry1_d2;
    logic               carry2, carry2_d1, carry2_d2;
    logic               carry3, carry3_d1, carry3_d2;
    logic signed [4:0]  y_next;
    logic signed [5:0]  p_next;
    logic               y_outside;

    // Release reset on fdiv
    reset_sync fdiv_release (
        .clk        (fdiv),
        .rst_n      (rst_n),
        .rst_sync_n (run_n)
    );

    lfsr signs (
        .fdiv  (fdiv),
        .rst_n (run_n),
        .state (lfsr_state)
    );

    // Stage 1: take back its term of two cycles ago, held in frac_less_take
    // The sum spans -128 to 2^21 + 127 near fraction 1, so it needs 23 bits signed
    // and the carry is -1 to 2.
    assign sum1 = 23'(frac_less_take) + $signed({3'b000, error1_last}) + 23'(term1_last);
    assign carry1 = sum1[22:20];
    assign term1 = scale_term(sum1[Width-1:0], lfsr_state[0]);

    // Stages 2 and 3 run one and two cycles behind, on the unscaled errors
    assign sum2 = $signed({2'b00, stage2_in}) + $signed({2'b00, error2_last}) + 22'(term2_last);
    assign sum3 = $signed({2'b00, stage3_in}) + $signed({2'b00, error3_last}) + 22'(term3_last);
    assign carry2 = filled[0] & sum2[Width];
    assign carry3 = filled[1] & sum3[Width];

    // Combine carries through (1 - z^-1) and (1 - z^-1)^2, aligned to stage 3
    assign y_next = 5'(carry1_d2)
                  + $signed({4'b0000, carry2_d1}) - $signed({4'b0000, carry2_d2})
                  + $signed({4'b0000, carry3}) - $signed({3'b000, carry3_d1, 1'b0})
                  + $signed({4'b0000, carry3_d2});

    assign p_next = $signed({1'b0, int_word}) + $signed({y_next[4], y_next}) - 6'sd16;

    // Subtract the term a cycle ahead of the sum that takes it back
    // This register follows rst_n rather than the synchronised reset, so that it holds
    // the fraction when stage 1 starts. A new fraction reaches stage 1 one cycle later.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n)
            frac_less_take <= '0;
        else
            frac_less_take <= $signed({2'b00, frac}) - 22'(take_last);
    end

    // Store errors and terms with stage signs from taps 0, 5 and 10
    always_ff @(posedge fdiv or negedge run_n) begin
        if (!run_n) begin
            filled       <= '0;
            sign2        <= 1'b0;
            sign3_early  <= 1'b0;
            sign3        <= 1'b0;
            error1_last  <= '0;
            error2_last  <= '0;
            error3_last  <= '0;
            term1_last   <= '0;
            term2_last   <= '0;
            term3_last   <= '0;
            take_last    <= '0;
            stage2_in    <= '0;
            stage3_in    <= '0;
            carry1_d1    <= '0;
            carry1_d2    <= '0;
            carry2_d1    <= 1'b0;
            carry2_d2    <= 1'b0;
            carry3_d1    <= 1'b0;
            carry3_d2    <= 1'b0;
            y            <= '0;
            y_outside    <= 1'b0;
            // Hold modulus 24 in reset so that the asynchronous load stays a constant
            p            <= 4'd8;
        end else begin
            filled       <= {filled[0], 1'b1};
            sign2        <= lfsr_state[5];
            sign3_early  <= lfsr_state[10];
            sign3        <= sign3_early;

            error1_last  <= sum1[Width-1:0];
            term1_last   <= term1;
            take_last    <= tv_plain ? 9'sd0 : term1;
            stage2_in    <= sum1[Width-1:0];
            carry1_d1    <= carry1;
            carry1_d2    <= carry1_d1;

            // Hold stages 2 and 3 until the pipeline has filled
            if (filled[0]) begin
                error2_last <= sum2[Width-1:0];
                term2_last  <= scale_term(sum2[Width-1:0], sign2);
            end
            if (filled[1]) begin
                error3_last <= sum3[Width-1:0];
                term3_last  <= scale_term(sum3[Width-1:0], sign3);
            end
            stage3_in    <= sum2[Width-1:0];
            carry2_d1    <= carry2;
            carry2_d2    <= carry2_d1;
            carry3_d1    <= carry3;
            carry3_d2    <= carry3_d1;

            y            <= y_next[3:0];
            y_outside    <= (y_next < -5'sd3) || (y_next > 5'sd4);
            p            <= p_next[3:0];
        end
    end

    // Flag an output outside -3 to +4 in simulation
`ifndef SYNTHESIS
    always @(posedge fdiv)
        if (y_outside)
            $error("modulator output %0d outside -3 to +4", y);
`endif

endmodule
