// Capacitor bank search
`timescale 1ns / 1ps

module bank_search #(
    parameter int Width = 12,
    parameter int Window = 160,
    parameter int Settle = 4
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [2:0]       edges,
    input  logic             override_enable,
    input  logic [3:0]       override,
    output logic [3:0]       band,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {Idle, Settling, Counting, Deciding} phase_t;

    phase_t           phase;
    logic [3:0]       code;
    logic [3:0]       bit_mask;
    logic             final_window;
    logic [7:0]       cycles;
    logic [2:0]       increment;
    logic [12:0]      weight;
    logic signed [8:0] weight_step;
    logic [15:0]      step;
    logic signed [25:0] above_ideal;
    logic signed [25:0] above_fast;
    logic signed [25:0] above_slow;
    logic             fast;
    logic             far_fast;
    logic             far_slow;
    logic [3:0]       kept;
    logic signed [25:0] slow_read;
    logic             have_slow;

    // Fit the count's slope over the window rather than take its end points. The least-squares fit of the
    // count against k, times 2 * sum (k - mean k)^2, is sum (2k - Window + 1) * count(k). Summed by parts,
    // it is sum k * (Window - k) * d(k), with d(k) the fdiv edges counted in cycle k, so each cycle adds
    // the few edges it saw times a weight kept by its own increments, and no count wraps. While pre is
    // high the divider runs at the search word, the word plus a sixteenth, so at the target fdiv runs at
    // 16/17 of ref and the sum is Ideal. Its count then crosses about nine boundaries a window at every
    // band near the target, and the fit reads within 0.11 % (model/search.py), where a count that
    // crossed at most one read 0 to 0.94 %. The products are summed from each threshold's negative, so
    // that the deciding cycle needs only the sign of one last addition.
    localparam int Ideal = (Window * (Window * Window - 1) / 6 * 16 + 8) / 17;
    localparam int Margin = Ideal / 200;

    assign fast     = above_ideal + $signed({10'd0, step}) >= 0;
    assign far_fast = above_fast + $signed({10'd0, step}) >= 0;
    assign far_slow = above_slow + $signed({10'd0, step}) < 0;
    assign kept     = fast ? code : code & ~bit_mask;

    // Register the edges of each cycle
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            increment <= '0;
        else
            increment <= edges;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= Idle;
            code         <= 4'd8;
            bit_mask     <= 4'd8;
            final_window <= 1'b0;
            cycles       <= '0;
            weight       <= '0;
            weight_step  <= '0;
            step         <= '0;
            above_ideal  <= '0;
            above_fast   <= '0;
            above_slow   <= '0;
            slow_read    <= '0;
            have_slow    <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (start) begin
            done <= override_enable;
            fail <= 1'b0;
            if (override_enable) begin
                phase <= Idle;
            end else begin
                phase        <= Settling;
                code         <= 4'd8;
                bit_mask     <= 4'd8;
                final_window <= 1'b0;
                have_slow    <= 1'b0;
                cycles       <= '0;
            end
        end else begin
            case (phase)
                Idle: ;

                // Let the oscillator and the synchroniser follow the new band
                Settling: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 8'(Settle - 1)) begin
                        weight      <= '0;
                        weight_step <= 9'(Window - 1);
                        step        <= '0;
                        above_ideal <= 26'(-(Ideal + 1));
                        // In the last window, with a band read slow before, the code moves up to it when
                        // the two readings sum above zero, which is when that band lies nearer the target
                        above_fast  <= (final_window && have_slow) ? slow_read - 26'(Ideal)
                                                                   : 26'(-(Ideal + Margin + 1));
                        above_slow  <= 26'(-(Ideal - Margin));
                        cycles      <= '0;
                        phase       <= Counting;
                    end
                end

                Counting: begin
                    cycles      <= cycles + 1'b1;
                    weight      <= weight + 13'(weight_step);
                    weight_step <= weight_step - 9'sd2;
                    step        <= (increment[0] ? 16'(weight) : 16'd0)
                                 + (increment[1] ? 16'(weight) << 1 : 16'd0)
                                 + (increment[2] ? 16'(weight) << 2 : 16'd0);
                    above_ideal <= above_ideal + $signed({10'd0, step});
                    above_fast  <= above_fast + $signed({10'd0, step});
                    above_slow  <= above_slow + $signed({10'd0, step});
                    if (cycles == 8'(Window - 1))
                        phase <= Deciding;
                end

                // A higher code adds capacitance, so a fast count keeps the trial bit. The last band read
                // slow is always the final code plus one, as the SAR clears no bit after it.
                Deciding: begin
                    cycles <= '0;
                    if (!final_window) begin
                        if (!fast) begin
                            slow_read <= above_ideal + $signed({10'd0, step});
                            have_slow <= 1'b1;
                        end
                        if (bit_mask == 4'd1) begin
                            code         <= kept;
                            final_window <= 1'b1;
                        end else begin
                            code     <= kept | (bit_mask >> 1);
                            bit_mask <= bit_mask >> 1;
                        end
                        phase <= Settling;
                    end else begin
                        // Move one code up if that band lies nearer the target, or one code down if this
                        // band is more than 0.5 % slow; fail more than 0.5 % beyond either end of the bank
                        phase <= Idle;
                        done  <= 1'b1;
                        if (far_fast) begin
                            if (code == 4'd15)
                                fail <= 1'b1;
                            else
                                code <= code + 1'b1;
                        end else if (far_slow) begin
                            if (code == 4'd0)
                                fail <= 1'b1;
                            else
                                code <= code - 1'b1;
                        end
                    end
                end
            endcase
        end
    end

    assign band = override_enable ? override : code;

endmodule
