// Modulator testbench
`timescale 1ns / 1ps

module modulator_tb;

    logic              fdiv = 1'b0;
    logic              rst_n = 1'b0;
    logic [4:0]        int_word;
    logic [19:0]       frac;
    logic              tv_plain;
    logic [3:0]        p;
    logic signed [3:0] y;
    int                count;
    int                unknowns = 0;
    int                plain_mode;

    modulator dut (
        .fdiv     (fdiv),
        .rst_n    (rst_n),
        .int_word (int_word),
        .frac     (frac),
        .tv_plain (tv_plain),
        .p        (p),
        .y        (y)
    );

    // Clock fdiv at 100 MHz
    always #5 fdiv = ~fdiv;

`ifdef FORCE_OUTSIDE
    // Force one output of +5 to check the range flag
    initial begin
        wait (rst_n);
        repeat (6) @(negedge fdiv);
        force dut.y_next = 5'sd5;
        @(negedge fdiv);
        release dut.y_next;
    end
`endif

    initial begin
        if (!$value$plusargs("int=%d", int_word) || !$value$plusargs("frac=%d", frac)
                || !$value$plusargs("count=%d", count) || !$value$plusargs("plain=%d", plain_mode)) begin
            $display("usage: +int=INT +frac=F +count=N +plain=0|1");
            $fatal(1);
        end
        tv_plain = plain_mode[0];

        // Reset with the clock running
        repeat (4) @(negedge fdiv);
        if ((^{p, y}) === 1'bx) unknowns++;
        rst_n = 1'b1;

        // Skip the two edges of the reset synchronizer
        repeat (2) @(posedge fdiv);

        // Print one output per cycle with the range flag
        repeat (count) begin
            @(posedge fdiv);
            @(negedge fdiv);
            if ((^{p, y, dut.y_outside}) === 1'bx) unknowns++;
            $display("%0d %0d %0d", y, p, dut.y_outside);
        end
        $display("unknowns %0d", unknowns);
        $finish(0);
    end

endmodule
