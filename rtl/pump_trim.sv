// Pump balance search
// Each decision integrates half its cycles at the trial code and half at the code below, so that the
// comparator's sign tells on which side of the two codes' midpoint the zero charge lies, and the search
// ends at the code nearest the zero charge rather than the one below it.
`timescale 1ns / 1ps

module pump_trim #(
    parameter int ZeroCycles = 8,
    parameter int CompareCycles = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       override_enable,
    input  logic [4:0] override,
    output logic [4:0] trim,
    output logic       zero,
    output logic       done,
    output logic       fail
);

    typedef enum logic [1:0] {Idle, Zeroing, Comparing, Deciding} phase_t;

    phase_t     phase;
    logic [4:0] code;
    logic [4:0] bit_mask;
    logic [6:0] cycles;
    logic       lower;      // second half of a comparison, at the trial code less one
    logic [1:0] cmp_sync;

    // Synchronise the comparator
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sync <= '0;
        else
            cmp_sync <= {cmp_sync[0], cmp};
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= Idle;
            code     <= 5'd16;
            bit_mask <= 5'd16;
            cycles   <= '0;
            lower    <= 1'b0;
            zero     <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else if (start) begin
            done  <= override_enable;
            fail  <= 1'b0;
            zero  <= 1'b0;
            lower <= 1'b0;
            if (override_enable) begin
                phase <= Idle;
            end else begin
                phase    <= Zeroing;
                code     <= 5'd16;
                bit_mask <= 5'd16;
                cycles   <= '0;
                zero     <= 1'b1;
            end
        end else begin
            case (phase)
                Idle: ;

                // Store the op-amp offset on the calibration capacitor
                Zeroing: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 7'(ZeroCycles - 1)) begin
                        cycles <= '0;
                        zero   <= 1'b0;
                        phase  <= Comparing;
                    end
                end

                // Integrate half the cycles at the trial code and half at the code below, then wait out
                // the synchroniser. The trial bit is set, so the trial code is at least 1.
                Comparing: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 7'(CompareCycles / 2 - 1))
                        lower <= 1'b1;
                    if (cycles == 7'(CompareCycles + 1))
                        phase <= Deciding;
                end

                // cmp high means net UP charge at the midpoint of the trial code and the one below, so the
                // zero charge lies below the midpoint and the trial bit adds too much UP current
                Deciding: begin
                    cycles <= '0;
                    lower  <= 1'b0;
                    if (bit_mask == 5'd1) begin
                        phase <= Idle;
                        done  <= 1'b1;
                        if (cmp_sync[1]) begin
                            code <= code & ~bit_mask;
                            fail <= (code & ~bit_mask) == 5'd0;
                        end else begin
                            fail <= code == 5'd31;
                        end
                    end else begin
                        code     <= (cmp_sync[1] ? code & ~bit_mask : code) | (bit_mask >> 1);
                        bit_mask <= bit_mask >> 1;
                        zero     <= 1'b1;
                        phase    <= Zeroing;
                    end
                end
            endcase
        end
    end

    assign trim = override_enable ? override : lower ? code - 5'd1 : code;

endmodule
