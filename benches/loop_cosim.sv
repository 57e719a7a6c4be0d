// Modulator for the ngspice loop
`timescale 1ns / 1ps

module loop_cosim #(
    parameter logic [4:0]  INT  = 5'd24,
    parameter logic [19:0] FRAC = 20'd2048,
    parameter int          WARMUP = 0
) (
    input  logic [1:0] in,
    output logic [3:0] out
);

    logic warm_clock = 1'b0;
    logic warming = 1'b0;
    logic clock;

    // Step the modulator WARMUP times as reset releases, so that a short run starts mid-sequence
    initial begin
        if (WARMUP > 0) begin
            @(posedge in[1]);
            warming = 1'b1;
            repeat (WARMUP) begin
                #0.01 warm_clock = 1'b1;
                #0.01 warm_clock = 1'b0;
            end
            warming = 1'b0;
        end
    end

    assign clock = warming ? warm_clock : in[0];

    // Keep one vector each way because vlnggen and ivlng reorder scalar ports
    modulator core (
        .fdiv     (clock),
        .rst_n    (in[1]),
        .int_word (INT),
        .frac     (FRAC),
        .tv_plain (1'b0),
        .p        (out),
        .y        ()
    );

endmodule
