// Background calibration of the tracking gear's beta.
// A 15-bit LFSR gives a dither of +beta/4 or -beta/4 that the filter adds to y every cycle, and we
// count how often early agrees with the dither that reached y lag cycles before, minus how often it
// does not. The count grows with the loop gain, so beta shrinks after a window that reads above the
// target and grows after one below, first in short windows with coarse steps, then in long ones. A
// window that ends during `pause` leaves beta alone.

module bwservo #(
    parameter int          FAST_LENGTH = 512,
    parameter int          SLOW_LENGTH = 4096,
    // A state well into the sequence: started from 1 the LFSR puts out long runs of one sign for
    // hundreds of cycles, which bias the first windows through the loop's memory.
    parameter logic [14:0] SEED        = 15'h4ee5
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               active,
    input  logic               freeze,
    input  logic               pause,
    input  logic               early,
    input  logic [3:0]         lag,
    input  logic signed [15:0] target,
    input  logic [7:0]         fast_windows,
    input  logic [15:0]        beta_min,
    input  logic [15:0]        beta_max,
    input  logic [15:0]        beta_init,
    output logic [15:0]        beta,
    output logic               dither_on,
    output logic               dither_up,
    output logic signed [13:0] last_count
);

    localparam int FAST_SHIFT = $clog2(SLOW_LENGTH / FAST_LENGTH);

    logic [14:0]         lfsr;
    logic [15:0]         history;
    logic [4:0]          filled;
    logic [12:0]         count;
    logic signed [13:0]  correlation, correlation_next, correlation_up, correlation_down;
    logic                agree;
    logic [7:0]          windows;
    logic                fast, window_end, counting;
    logic                judge, judged_fast, settle, move;
    logic signed [17:0]  reading;
    logic [15:0]         step;
    logic [16:0]         beta_new, candidate;

    // x^15 + x^14 + 1; the dither sign is the bit shifted out
    assign dither_on = enable && active;
    assign dither_up = lfsr[14];

    assign fast             = windows < fast_windows;
    assign counting         = filled > {1'b0, lag};
    // Both counts come from the registers, so that early, half a REF period late, only selects one.
    assign correlation_up   = correlation + 14'sd1;
    assign correlation_down = correlation - 14'sd1;
    assign agree            = early == history[lag];
    assign correlation_next = agree ? correlation_up : correlation_down;
    assign window_end       = count == (fast ? 13'(FAST_LENGTH - 1) : 13'(SLOW_LENGTH - 1));

    // a short window's count is scaled to the long window's target
    assign reading   = judged_fast ? 18'(last_count) <<< FAST_SHIFT : 18'(last_count);
    assign step      = judged_fast ? {2'b0, beta[15:2]} : {4'b0, beta[15:4]};
    assign beta_new  = (reading > 18'(target)) ? 17'(beta - step) : {1'b0, beta} + {1'b0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            beta        <= 16'd4096;
            lfsr        <= SEED;
            history     <= '0;
            filled      <= '0;
            count       <= '0;
            correlation <= '0;
            windows     <= '0;
            last_count  <= '0;
            judge       <= 1'b0;
            judged_fast <= 1'b0;
            settle      <= 1'b0;
            move        <= 1'b0;
            candidate   <= '0;
        end else if (freeze) begin
            beta <= beta;
        end else if (!dither_on) begin
            // off or outside tracking gear
            beta        <= beta_init;
            lfsr        <= SEED;
            history     <= '0;
            filled      <= '0;
            count       <= '0;
            correlation <= '0;
            windows     <= '0;
            judge       <= 1'b0;
            settle      <= 1'b0;
        end else begin
            // before an edge, history[k] is the sign that reached y k edges earlier
            lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            history <= {history[14:0], lfsr[14]};
            if (!filled[4])
                filled <= filled + 5'd1;

            if (counting) begin
                if (window_end) begin
                    count       <= '0;
                    correlation <= '0;
                    last_count  <= correlation_next;
                    judge       <= !pause;
                    judged_fast <= fast;
                    if (fast)
                        windows <= windows + 8'd1;
                end else begin
                    count       <= count + 13'd1;
                    correlation <= correlation_next;
                end
            end

            // The step and its clamp take a cycle each after the window ends, to keep the count, the
            // compare and the clamp apart at 125 MHz.
            if (judge) begin
                judge     <= 1'b0;
                settle    <= 1'b1;
                move      <= reading != 18'(target);
                candidate <= beta_new;
            end
            if (settle) begin
                settle <= 1'b0;
                if (move) begin
                    if (candidate > 17'(beta_max))
                        beta <= beta_max;
                    else if (candidate < 17'(beta_min))
                        beta <= beta_min;
                    else
                        beta <= candidate[15:0];
                end
            end
        end
    end

endmodule
