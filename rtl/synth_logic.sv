// Synthesizer logic top level
`timescale 1ns / 1ps

module synth_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        cmp,
    input  logic        up_late,
    input  logic        dn_late,
    input  logic        reg_we,
    input  logic [1:0]  reg_addr,
    input  logic [24:0] reg_wdata,
    output logic [24:0] reg_rdata,
    output logic        lock,
    output logic        en,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        cal,
    output logic        zero,
    output logic        pre,
    output logic [3:0]  p
);

    localparam int CountWidth = 12;

    logic                  ref_rst_n;
    logic [2:0]            edges;
    logic                  start;
    logic [3:0]            band_override;
    logic                  band_override_enable;
    logic [4:0]            trim_override;
    logic                  trim_override_enable;
    logic                  tv_plain;
    logic                  tv_plain_fdiv;
    logic [4:0]            int_word;
    logic [19:0]           frac;
    logic                  search_start;
    logic                  band_done;
    logic                  band_fail;
    logic                  trim_done;
    logic                  trim_fail;
    logic                  arm;
    logic                  locked;
    logic                  cal_fail;
    logic [3:0]            state;
    logic signed [3:0]     y;

    // Release reset on ref
    reset_sync ref_release (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    registers registers (
        .ref_clk              (ref_clk),
        .fdiv                 (fdiv),
        .rst_n                (ref_rst_n),
        .reg_we               (reg_we),
        .reg_addr             (reg_addr),
        .reg_wdata            (reg_wdata),
        .reg_rdata            (reg_rdata),
        .lock                 (lock),
        .cal_fail             (cal_fail),
        .band                 (band),
        .trim                 (trim),
        .state                (state),
        .pre                  (pre),
        .start                (start),
        .band_override        (band_override),
        .band_override_enable (band_override_enable),
        .trim_override        (trim_override),
        .trim_override_enable (trim_override_enable),
        .tv_plain             (tv_plain),
        .int_word             (int_word),
        .frac                 (frac),
        .tv_plain_fdiv        (tv_plain_fdiv)
    );

    fdiv_counter #(.Width(CountWidth)) counter (
        .fdiv    (fdiv),
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .edges   (edges)
    );

    sequencer sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (ref_rst_n),
        .start        (start),
        .band_done    (band_done),
        .band_fail    (band_fail),
        .trim_done    (trim_done),
        .trim_fail    (trim_fail),
        .locked       (locked),
        .en           (en),
        .pre          (pre),
        .cal          (cal),
        .search_start (search_start),
        .arm          (arm),
        .lock         (lock),
        .cal_fail     (cal_fail),
        .state        (state)
    );

    bank_search #(.Width(CountWidth)) bank_search (
        .ref_clk         (ref_clk),
        .rst_n           (ref_rst_n),
        .start           (search_start),
        .edges           (edges),
        .override_enable (band_override_enable),
        .override        (band_override),
        .band            (band),
        .done            (band_done),
        .fail            (band_fail)
    );

    pump_trim pump_trim (
        .ref_clk         (ref_clk),
        .rst_n           (ref_rst_n),
        .start           (search_start),
        .cmp             (cmp),
        .override_enable (trim_override_enable),
        .override        (trim_override),
        .trim            (trim),
        .zero            (zero),
        .done            (trim_done),
        .fail            (trim_fail)
    );

    lock_detect #(.Width(CountWidth)) lock_detect (
        .ref_clk    (ref_clk),
        .rst_n      (ref_rst_n),
        .arm        (arm),
        .edges      (edges),
        .up_late    (up_late),
        .dn_late    (dn_late),
        .locked     (locked)
    );

    modulator modulator (
        .fdiv     (fdiv),
        .rst_n    (rst_n),
        .int_word (int_word),
        .frac     (frac),
        .tv_plain (tv_plain_fdiv),
        .p        (p),
        .y        (y)
    );

endmodule
