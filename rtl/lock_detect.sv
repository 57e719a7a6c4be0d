// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_detect #(
    parameter int Width = 12,
    parameter int LockCycles = 1024,
    parameter int Tolerance = 1,
    parameter int LossCount = 3
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             arm,
    input  logic [Width-1:0] count,
    input  logic             up_late,
    input  logic             dn_late,
    output logic             locked
);

    logic [Width-1:0]        ref_count;
    logic [Width-1:0]        difference;
    logic [Width-1:0]        anchor;
    logic signed [Width-1:0] deviation;
    logic [10:0]             clean;
    logic                    armed;
    logic [1:0]              up_sync;
    logic [1:0]              dn_sync;
    logic                    late;
    logic                    drifted;
    logic                    lost;

    // Synchronise the PFD window flags
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            up_sync <= '0;
            dn_sync <= '0;
        end else begin
            up_sync <= {up_sync[0], up_late};
            dn_sync <= {dn_sync[0], dn_late};
        end
    end

    assign late = up_sync[1] | dn_sync[1];

    // Track fdiv edges less ref cycles, modulo the counter width
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_count <= '0;
        else
            ref_count <= ref_count + 1'b1;
    end

    assign difference = count - ref_count;
    assign deviation  = $signed(difference - anchor);
    assign drifted    = deviation > Width'(Tolerance) || deviation < -Width'(Tolerance);
    assign lost       = deviation >= Width'(LossCount) || deviation <= -Width'(LossCount);

    // Hold the count and the window clean for LockCycles, restarting on any miss
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            armed  <= 1'b0;
            anchor <= '0;
            clean  <= '0;
            locked <= 1'b0;
        end else if (!arm) begin
            armed  <= 1'b0;
            clean  <= '0;
            locked <= 1'b0;
        end else if (!armed) begin
            armed  <= 1'b1;
            anchor <= difference;
            clean  <= '0;
        end else if (locked) begin
            if (lost) begin
                locked <= 1'b0;
                anchor <= difference;
                clean  <= '0;
            end
        end else if (drifted || late) begin
            anchor <= difference;
            clean  <= '0;
        end else if (clean == 11'(LockCycles - 1)) begin
            locked <= 1'b1;
            anchor <= difference;
        end else begin
            clean <= clean + 1'b1;
        end
    end

endmodule
