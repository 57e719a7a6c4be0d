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
    input  logic [Width-1:0] count,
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
    logic [Width-1:0] count_start;
    logic [Width-1:0] advance;
    logic [31:0]      total;
    logic [31:0]      total_sum;
    logic signed [31:0] slope;
    logic             fast;
    logic             far_fast;
    logic             far_slow;
    logic [3:0]       kept;

    // Fit the count's slope over the window rather than take its end points, which resolve only one
    // count in 160 (0.63 %). With T the sum of the window's advances and U the sum of the running T,
    // 2 * (sum of k * advance - mean k * T) is (Window + 1) * T - 2 * U, and it equals Ideal when fdiv
    // runs at exactly ref.
    localparam int Ideal = Window * (Window * Window - 1) / 6;
    localparam int Margin = Ideal / 200;

    assign advance  = count - count_start;
    assign slope    = $signed((Window + 1) * total) - $signed(2 * total_sum);
    assign fast     = slope > Ideal;
    assign far_fast = slope > Ideal + Margin;
    assign far_slow = slope < Ideal - Margin;
    assign kept     = fast ? code : code & ~bit_mask;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= Idle;
            code         <= 4'd8;
            bit_mask     <= 4'd8;
            final_window <= 1'b0;
            cycles       <= '0;
            count_start  <= '0;
            total        <= '0;
            total_sum    <= '0;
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
                cycles       <= '0;
            end
        end else begin
            case (phase)
                Idle: ;

                // Let the oscillator and the synchroniser follow the new band
                Settling: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 8'(Settle - 1)) begin
                        count_start <= count;
                        total       <= '0;
                        total_sum   <= '0;
                        cycles      <= '0;
                        phase       <= Counting;
                    end
                end

                Counting: begin
                    cycles    <= cycles + 1'b1;
                    total     <= total + 32'(advance);
                    total_sum <= total_sum + total + 32'(advance);
                    if (cycles == 8'(Window - 1))
                        phase <= Deciding;
                end

                // A higher code adds capacitance, so a fast count keeps the trial bit
                Deciding: begin
                    cycles <= '0;
                    if (!final_window) begin
                        if (bit_mask == 4'd1) begin
                            code         <= kept;
                            final_window <= 1'b1;
                        end else begin
                            code     <= kept | (bit_mask >> 1);
                            bit_mask <= bit_mask >> 1;
                        end
                        phase <= Settling;
                    end else begin
                        // Move one band toward the target if it is more than 0.5 % off, or stop at the end of the bank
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
