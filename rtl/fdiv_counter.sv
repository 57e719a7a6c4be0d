// Divided-clock edge counter
`timescale 1ns / 1ps

module fdiv_counter #(
    parameter int Width = 12
) (
    input  logic             fdiv,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [2:0]       edges
);

    logic             fdiv_rst_n;
    logic [Width-1:0] binary;
    logic [Width-1:0] binary_next;
    logic [Width-1:0] gray;
    logic [Width-1:0] gray_meta;
    logic [Width-1:0] gray_sync;
    logic [Width-1:0] decoded;
    logic [Width-1:0] count;

    // Release reset on fdiv
    reset_sync fdiv_release (
        .clk        (fdiv),
        .rst_n      (rst_n),
        .rst_sync_n (fdiv_rst_n)
    );

    // Count fdiv and register its Gray code, so that one bit changes an edge
    assign binary_next = binary + 1'b1;

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Bring the Gray code into ref through two flops
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // Convert back to binary, each bit the XOR of the Gray bits at and above it
    // The suffix XORs are formed in doubling spans, four levels for twelve bits, so that the edge count,
    // which the bank search and lock detector take in the same cycle, does not wait on a chain.
    always_comb begin
        decoded = gray_sync;
        for (int level = 0; level < $clog2(Width); level++)
            decoded = decoded ^ (decoded >> (1 << level));
    end

    // Count the edges that the next count adds, at most seven a ref cycle
    assign edges = 3'(decoded - count);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
