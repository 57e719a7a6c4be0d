// Divider model for the settling run
`timescale 1ps / 1fs
module settle_cosim #(
    parameter int INT    = 24,
    parameter int FRAC   = 2048,
    parameter int PRESCALE = 16
) (
    input  logic [1:0] in,
    output logic [4:0] out
);

    // The oscillator model runs at 1/PRESCALE of the output frequency, so that the analog solver stops
    // at its edges rarely. Each divided edge is placed inside a prescaled period by interpolation.
    logic        slow, rst_n;
    logic        fdiv = 1'b0;
    logic [3:0]  p;
    logic signed [3:0] y;
    integer      log_file;
    longint      window_end = 0, next_rise = 2 * PRESCALE, next_fall = 0, rise_count = 0;
    int          modulus = 24;
    realtime     last_edge = -1, period = 0, rise_delay, fall_delay;
    event        rise_go, fall_go;
    bit          rise_pending = 1'b1, fall_pending = 1'b0, started = 1'b0;

    assign slow = in[0];
    assign rst_n = in[1];
    assign out = {fdiv, p};

    modulator sigma_delta (
        .fdiv     (fdiv),
        .rst_n    (rst_n),
        .int_word (INT[4:0]),
        .frac     (FRAC[19:0]),
        .tv_plain (1'b0),
        .p        (p),
        .y        (y)
    );

    initial log_file = $fopen("moduli.txt", "w");

    // Place the divided edges that fall inside the current prescaled period, counted from count_now
    task automatic place(input longint count_now, input realtime elapsed);
        if (rise_pending && next_rise <= window_end) begin
            rise_pending = 1'b0;
            rise_delay = (next_rise - count_now) * period - elapsed;
            -> rise_go;
        end
        if (fall_pending && next_fall <= window_end) begin
            fall_pending = 1'b0;
            fall_delay = (next_fall - count_now) * period - elapsed;
            -> fall_go;
        end
    endtask

    always begin
        @(rise_go);
        #(rise_delay) rise();
    end

    always begin
        @(fall_go);
        #(fall_delay) fdiv = 1'b0;
    end

    // Start a divided cycle, then read its modulus once the modulator's register has settled
    task rise();
        longint count_here;
        count_here = next_rise;
        fdiv = 1'b1;
        #1 modulus = 16 + p;
        if (started) begin
            $fdisplay(log_file, "%0d %0t", count_here - rise_count, $realtime);
            $fflush(log_file);
        end
        started = 1'b1;
        rise_count = count_here;
        next_rise = count_here + modulus;
        next_fall = count_here + (modulus >> 1);
        rise_pending = 1'b1;
        fall_pending = 1'b1;
        place(count_here, 1.0);
    endtask

    // Count prescaled periods and measure their length; the first divided edge falls on the third one
    always @(posedge slow or negedge rst_n) begin
        if (!rst_n) begin
            window_end   = 0;
            rise_count   = 0;
            next_rise    = 2 * PRESCALE;
            next_fall    = 0;
            rise_pending = 1'b1;
            fall_pending = 1'b0;
            started      = 1'b0;
            period       = 0;
            last_edge    = -1;
        end else begin
            if (last_edge >= 0)
                period = ($realtime - last_edge) / PRESCALE;
            last_edge = $realtime;
            window_end = window_end + PRESCALE;
            if (period > 0)
                place(window_end - PRESCALE, 0.0);
        end
    end

endmodule
