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
    logic [Width-1:0] measured;
    logic             fast;
    logic             far_fast;
    logic             far_slow;
    logic [3:0]       kept;

    // Compare the window's count with the reference cycles it spanned
    assign measured = count - count_start;
    assign fast     = measured > Width'(Window);
    assign far_fast = measured > Width'(Window + 1);
    assign far_slow = measured < Width'(Window - 1);
    assign kept     = fast ? code : code & ~bit_mask;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= Idle;
            code         <= 4'd8;
            bit_mask     <= 4'd8;
            final_window <= 1'b0;
            cycles       <= '0;
            count_start  <= '0;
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
                        cycles      <= '0;
                        phase       <= Counting;
                    end
                end

                Counting: begin
                    cycles <= cycles + 1'b1;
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
                        // Move one band toward the target, or stop at the end of the bank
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
