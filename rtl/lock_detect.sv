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
    input  logic [2:0]       edges,
    input  logic             up_late,
    input  logic             dn_late,
    output logic             locked
);

    logic [Width-1:0]        difference;
    logic [Width-1:0]        advanced [8];
    logic [Width-1:0]        near [-(LossCount - 1):LossCount - 1];
    logic                    reload;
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

    // Track fdiv edges less ref cycles, modulo the counter width, from each cycle's edges
    // Each possible edge count's sum is formed ahead of the edges themselves, which then only select.
    always_comb
        for (int count = 0; count < 8; count++)
            advanced[count] = difference + Width'(count) - 1'b1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            difference <= '0;
        else
            difference <= advanced[edges];
    end

    // Compare the difference with the anchor's neighbours, loaded with the anchor, so that no
    // subtraction falls in the cycle that decides
    always_comb begin
        drifted = 1'b1;
        lost    = 1'b1;
        for (int offset = -(LossCount - 1); offset <= LossCount - 1; offset++) begin
            if (difference == near[offset]) begin
                lost = 1'b0;
                if (offset >= -Tolerance && offset <= Tolerance)
                    drifted = 1'b0;
            end
        end
    end

    assign reload = arm && (!armed || (locked ? lost : drifted || late || clean == 11'(LockCycles - 1)));

    // Anchor the difference and its neighbours
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int offset = -(LossCount - 1); offset <= LossCount - 1; offset++)
                near[offset] <= Width'(offset);
        end else if (reload) begin
            for (int offset = -(LossCount - 1); offset <= LossCount - 1; offset++)
                near[offset] <= difference + Width'(offset);
        end
    end

    // Hold the count and the window clean for LockCycles, restarting on any miss
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            armed  <= 1'b0;
            clean  <= '0;
            locked <= 1'b0;
        end else if (!arm) begin
            armed  <= 1'b0;
            clean  <= '0;
            locked <= 1'b0;
        end else if (!armed) begin
            armed  <= 1'b1;
            clean  <= '0;
        end else if (locked) begin
            if (lost) begin
                locked <= 1'b0;
                clean  <= '0;
            end
        end else if (drifted || late) begin
            clean <= '0;
        end else if (clean == 11'(LockCycles - 1)) begin
            locked <= 1'b1;
        end else begin
            clean <= clean + 1'b1;
        end
    end

endmodule
