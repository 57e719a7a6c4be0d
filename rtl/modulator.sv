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

    // Scale a residue about mid-scale, by 1 + 2^-12 for sign 1 and 1 - 2^-12 for sign 0
    // Return only the term t = e' - e, so that the stored error and its term are added in the next
    // cycle's sum rather than in this one. The term comes as a value and a carry (t = value + carry),
    // so that negating it costs an inversion here and a carry-in there, with no ripple in this cycle.
    function automatic logic [9:0] scale_term(input logic [Width-1:0] error,
                                              input logic sign,
                                              input logic [1:0] top);
        logic [8:0] step;
        step = {~error[19], ~error[19], error[18:12]};

        // Clip so that e + t stays within 0 to 2^20 - 1, which only the positive scale can leave
        if (sign && top[0])
            return {~{2'b00, error[6:0]}, 1'b1};
        else if (sign && top[1])
            return {2'b00, ~error[6:0], 1'b0};
        else if (sign)
            return {step, 1'b0};
        else
            return {~step, 1'b1};
    endfunction

    // Add three operands and a carry-in through one carry-save stage, the carry-in in the free low bit
    // of the carries, so that a single carry chain follows
    function automatic logic [22:0] carry_save_sum(input logic [22:0] a,
                                                   input logic [22:0] b,
                                                   input logic [22:0] c,
                                                   input logic carry_in);
        logic [22:0] majority;
        majority = (a & b) | (a & c) | (b & c);
        return (a ^ b ^ c) + {majority[21:0], carry_in};
    endfunction

    // Flag a sum whose bits 19 to 7 are all zero (bit 0) or all one (bit 1), from the carry-save form
    // of its three operands and carry-in. Each bit's condition needs only its neighbour below and the
    // carry into bit 7, so the flags do not wait for the sum's own carry chain.
    function automatic logic [1:0] top_flags(input logic [Width-1:0] a,
                                             input logic [Width-1:0] b,
                                             input logic [Width-1:0] c,
                                             input logic carry_in);
        logic [Width-1:0] sum_bits;
        logic [Width-1:0] carry_bits;
        logic [Width-1:0] majority;
        logic [Width-1:0] half;
        logic [7:0]       low;
        logic             zero;
        logic             ones;
        sum_bits   = a ^ b ^ c;
        majority   = (a & b) | (a & c) | (b & c);
        carry_bits = {majority[Width-2:0], carry_in};
        half       = sum_bits ^ carry_bits;
        low        = {1'b0, sum_bits[6:0]} + {1'b0, carry_bits[6:0]};
        zero       = half[7] == low[7];
        ones       = half[7] != low[7];
        for (int i = 8; i < Width; i++) begin
            zero &= half[i] == (sum_bits[i-1] | carry_bits[i-1]);
            ones &= half[i] != (sum_bits[i-1] & carry_bits[i-1]);
        end
        return {ones, zero};
    endfunction

    logic               run_n;
    logic [1:0]         filled;
    logic [10:0]        lfsr_state;
    logic               sign2, sign3_early, sign3;
    logic [Width-1:0]   error1_last, error2_last, error3_last;
    logic [9:0]         term1_last, term2_last, term3_last;
    logic [9:0]         take_last;
    logic [Width-1:0]   stage2_in, stage3_in;
    logic signed [22:0] sum1;
    logic signed [21:0] frac_less_take;
    logic [22:0]        frac_less_next;
    logic signed [21:0] sum2, sum3;
    logic [9:0]         term1;
    logic [1:0]         top1, top2, top3;
    logic signed [2:0]  carry1, carry1_d1, carry1_d2;
    logic               carry2, carry2_d1, carry2_d2;
    logic               carry3, carry3_d1, carry3_d2;
    logic signed [4:0]  y_base, y_next;
    logic signed [5:0]  p_base, p_next;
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
    assign sum1 = carry_save_sum(23'(frac_less_take), {3'b000, error1_last}, 23'($signed(term1_last[9:1])),
                                 term1_last[0]);
    assign carry1 = sum1[22:20];
    assign top1 = top_flags(frac_less_take[Width-1:0], error1_last, Width'($signed(term1_last[9:1])), term1_last[0]);
    assign term1 = scale_term(sum1[Width-1:0], lfsr_state[0], top1);

    // Stages 2 and 3 run one and two cycles behind, on the unscaled errors
    assign sum2 = 22'(carry_save_sum({3'b000, stage2_in}, {3'b000, error2_last}, 23'($signed(term2_last[9:1])),
                                     term2_last[0]));
    assign sum3 = 22'(carry_save_sum({3'b000, stage3_in}, {3'b000, error3_last}, 23'($signed(term3_last[9:1])),
                                     term3_last[0]));
    assign top2 = top_flags(stage2_in, error2_last, Width'($signed(term2_last[9:1])), term2_last[0]);
    assign top3 = top_flags(stage3_in, error3_last, Width'($signed(term3_last[9:1])), term3_last[0]);
    assign carry2 = filled[0] & sum2[Width];
    assign carry3 = filled[1] & sum3[Width];

    // Combine carries through (1 - z^-1) and (1 - z^-1)^2, aligned to stage 3
    // Stage 3's carry comes last, so the sums of the stored carries are formed with and without it
    // and the carry only selects.
    assign y_base = 5'(carry1_d2)
                  + $signed({4'b0000, carry2_d1}) - $signed({4'b0000, carry2_d2})
                  - $signed({3'b000, carry3_d1, 1'b0}) + $signed({4'b0000, carry3_d2});
    assign p_base = $signed({1'b0, int_word}) + $signed({y_base[4], y_base}) - 6'sd16;
    assign y_next = carry3 ? y_base + 5'sd1 : y_base;
    assign p_next = carry3 ? p_base + 6'sd1 : p_base;

    // Subtract the term as its inversion plus the inverted carry, both in one carry chain
    assign frac_less_next = {2'b00, frac, 1'b1} + {~22'($signed(take_last[9:1])), ~take_last[0]};

    // Subtract the term a cycle ahead of the sum that takes it back
    // This register follows rst_n rather than the synchronised reset, so that it holds
    // the fraction when stage 1 starts. A new fraction reaches stage 1 one cycle later.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n)
            frac_less_take <= '0;
        else
            frac_less_take <= frac_less_next[22:1];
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
            take_last    <= tv_plain ? 10'd0 : term1;
            stage2_in    <= sum1[Width-1:0];
            carry1_d1    <= carry1;
            carry1_d2    <= carry1_d1;

            // Hold stages 2 and 3 until the pipeline has filled
            if (filled[0]) begin
                error2_last <= sum2[Width-1:0];
                term2_last  <= scale_term(sum2[Width-1:0], sign2, top2);
            end
            if (filled[1]) begin
                error3_last <= sum3[Width-1:0];
                term3_last  <= scale_term(sum3[Width-1:0], sign3, top3);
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
