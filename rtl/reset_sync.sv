// Reset release synchroniser
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [1:0] stages;

    // Assert at once, release two clock edges later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= '0;
        else
            stages <= {stages[0], 1'b1};
    end

    assign rst_sync_n = stages[1];

endmodule
