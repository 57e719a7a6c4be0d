// Register block
`timescale 1ns / 1ps

module registers (
    input  logic        ref_clk,
    input  logic        fdiv,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [1:0]  reg_addr,
    input  logic [24:0] reg_wdata,
    output logic [24:0] reg_rdata,

    // Status from the sequencer
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [3:0]  state,
    input  logic        pre,

    // Controls in ref
    output logic        start,
    output logic [3:0]  band_override,
    output logic        band_override_enable,
    output logic [4:0]  trim_override,
    output logic        trim_override_enable,
    output logic        tv_plain,

    // Word and mode in fdiv
    output logic [4:0]  int_word,
    output logic [19:0] frac,
    output logic        tv_plain_fdiv
);

    localparam logic [1:0] AddressFreq = 2'd0;
    localparam logic [1:0] AddressControl = 2'd1;
    localparam logic [1:0] AddressStatus = 2'd2;
    localparam logic [24:0] ResetWord = {5'd24, 20'd0};

    logic [24:0] freq_word;
    logic [24:0] send_word;
    logic [11:0] control;
    logic        word_error;
    logic        pending;
    logic        request;
    logic [1:0]  acknowledge_sync;
    logic        legal;

    logic        fdiv_rst_n;
    logic [1:0]  request_sync;
    logic        acknowledge;
    logic [1:0]  mode_sync;
    logic [1:0]  search_sync;
    logic [24:0] word;
    logic [24:0] modulator_word;

    // Accept 24 with any fraction, or 25 with fraction 0
    assign legal = (reg_wdata[24:20] == 5'd24) ||
                   (reg_wdata[24:20] == 5'd25 && reg_wdata[19:0] == 20'd0);

    // Write FREQ and CONTROL
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            freq_word  <= ResetWord;
            control    <= '0;
            word_error <= 1'b0;
            start      <= 1'b0;
        end else begin
            start <= 1'b0;
            if (reg_we && reg_addr == AddressFreq) begin
                if (legal) begin
                    freq_word  <= reg_wdata;
                    word_error <= 1'b0;
                    start      <= 1'b1;
                end else begin
                    word_error <= 1'b1;
                end
            end
            if (reg_we && reg_addr == AddressControl)
                control <= reg_wdata[11:0];
        end
    end

    assign band_override        = control[3:0];
    assign band_override_enable = control[4];
    assign trim_override        = control[9:5];
    assign trim_override_enable = control[10];
    assign tv_plain             = control[11];

    // Read
    always_comb begin
        case (reg_addr)
            AddressFreq:    reg_rdata = freq_word;
            AddressControl: reg_rdata = {13'd0, control};
            AddressStatus:  reg_rdata = {9'd0, state, trim, band, word_error, cal_fail, lock};
            default:        reg_rdata = '0;
        endcase
    end

    // Send the word to fdiv by toggling a request; the held copy stays put until the toggle returns
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            send_word        <= ResetWord;
            request          <= 1'b0;
            acknowledge_sync <= '0;
            pending          <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (reg_we && reg_addr == AddressFreq && legal)
                pending <= 1'b1;
            else if (pending && request == acknowledge_sync[1]) begin
                send_word <= freq_word;
                request   <= ~request;
                pending   <= 1'b0;
            end
        end
    end

    // Release reset on fdiv
    reset_sync fdiv_release (
        .clk        (fdiv),
        .rst_n      (rst_n),
        .rst_sync_n (fdiv_rst_n)
    );

    // Take the word in fdiv when the request toggles
    // While pre holds vctrl the modulator runs at the search word, the word plus a sixteenth, so that
    // fdiv runs at 16/17 of ref at the target and the bank search's count crosses about nine
    // boundaries a window (bank_search). The moduli stay within 22 to 30.
    assign modulator_word = search_sync[1] ? word + (word >> 4) : word;

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            request_sync  <= '0;
            acknowledge   <= 1'b0;
            word          <= ResetWord;
            int_word      <= ResetWord[24:20];
            frac          <= ResetWord[19:0];
            mode_sync     <= '0;
            search_sync   <= '0;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != acknowledge) begin
                word        <= send_word;
                acknowledge <= request_sync[1];
            end
            {int_word, frac} <= modulator_word;
            mode_sync   <= {mode_sync[0], tv_plain};
            search_sync <= {search_sync[0], pre};
        end
    end

    assign tv_plain_fdiv = mode_sync[1];

endmodule
