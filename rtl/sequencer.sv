// Start-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int BiasCycles = 50,
    parameter int PrechargeCycles = 16,
    parameter int CloseCycles = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       locked,
    output logic       en,
    output logic       pre,
    output logic       cal,
    output logic       search_start,
    output logic       arm,
    output logic       lock,
    output logic       cal_fail,
    output logic [3:0] state
);

    localparam logic [3:0] Reset = 4'd0;
    localparam logic [3:0] BiasWait = 4'd1;
    localparam logic [3:0] Precharge = 4'd2;
    localparam logic [3:0] Search = 4'd3;
    localparam logic [3:0] Close = 4'd4;
    localparam logic [3:0] LockWait = 4'd5;
    localparam logic [3:0] Locked = 4'd6;
    localparam logic [3:0] CalFail = 4'd7;

    logic [5:0] cycles;
    logic       searching;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= Reset;
            cycles       <= '0;
            search_start <= 1'b0;
            searching    <= 1'b0;
        end else begin
            search_start <= 1'b0;
            cycles       <= cycles + 1'b1;

            // A new word restarts calibration once the bias is up
            if (start && state != Reset && state != BiasWait) begin
                state     <= Precharge;
                cycles    <= '0;
                searching <= 1'b0;
            end else begin
                case (state)
                    Reset: begin
                        state  <= BiasWait;
                        cycles <= '0;
                    end

                    BiasWait:
                        if (cycles == 6'(BiasCycles - 1)) begin
                            state  <= Precharge;
                            cycles <= '0;
                        end

                    Precharge:
                        if (cycles == 6'(PrechargeCycles - 1)) begin
                            state        <= Search;
                            search_start <= 1'b1;
                            searching    <= 1'b1;
                        end

                    // The done flags are stale in the cycle that starts the searches
                    Search:
                        if (searching) begin
                            searching <= 1'b0;
                        end else if (band_done && trim_done) begin
                            cycles <= '0;
                            state  <= (band_fail || trim_fail) ? CalFail : Close;
                        end

                    Close:
                        if (cycles == 6'(CloseCycles - 1))
                            state <= LockWait;

                    LockWait:
                        if (locked)
                            state <= Locked;

                    Locked:
                        if (!locked)
                            state <= LockWait;

                    default: ;
                endcase
            end
        end
    end

    // Decode the analog controls
    assign en       = state != Reset;
    assign pre      = state == Precharge || state == Search || state == CalFail;
    assign cal      = state == Search;
    assign arm      = state == LockWait || state == Locked;
    assign lock     = state == Locked;
    assign cal_fail = state == CalFail;

endmodule
