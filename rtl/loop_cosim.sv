// Modulator for the ngspice loop
`timescale 1ns / 1ps

module loop_cosim #(
    parameter logic [4:0]  INT  = 5'd24,
    parameter logic [19:0] FRAC = 20'd2048
) (
    input  logic [1:0] in,
    output logic [3:0] out
);

    // Keep one vector each way because vlnggen and ivlng reorder scalar ports
    modulator core (
        .fdiv     (in[0]),
        .rst_n    (in[1]),
        .int_word (INT),
        .frac     (FRAC),
        .p        (out),
        .y        ()
    );

endmodule
