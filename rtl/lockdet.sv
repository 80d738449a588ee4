// Lock and loss of lock from windows of the bang-bang sign and of the divider's Johnson phase.
// A window passes when the filter never saturated and the Johnson phase has moved by at most one
// 2 GHz clock since the run of passing windows began, and before lock also when e is balanced. Lock
// needs a run of passes, because one window of e can balance while cycles slip.

module lockdet (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              active,
    input  logic              freeze,
    input  logic              early,
    input  logic              sat,
    input  logic signed [3:0] step,
    input  logic [9:0]        window,
    input  logic [9:0]        threshold,
    input  logic [3:0]        run_length,
    output logic              lock,
    output logic              lol
);

    logic [9:0]         count;
    logic signed [11:0] balance, balance_next;
    logic signed [11:0] drift, drift_next;
    logic               sat_seen;
    logic [10:0]        magnitude;
    logic [3:0]         passes;
    logic               window_end, pass;

    assign balance_next = balance + (early ? -12'sd1 : 12'sd1);
    assign drift_next   = drift + 12'(step);
    assign magnitude    = balance_next < 0 ? 11'(-balance_next) : 11'(balance_next);
    assign window_end   = count + 10'd1 >= window;
    // Once locked, e no longer counts. In tracking gear the bang-bang steps are smaller than the
    // DCO's wander over a cycle, so a locked loop can hold one sign for a whole window.
    assign pass         = (lock || magnitude < {1'b0, threshold}) && !sat_seen && !sat
                          && drift_next <= 12'sd1 && drift_next >= -12'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            balance  <= '0;
            drift    <= '0;
            sat_seen <= 1'b0;
            passes   <= '0;
            lock     <= 1'b0;
            lol      <= 1'b0;
        end else if (freeze) begin
            count <= count;
        end else if (!active) begin
            count    <= '0;
            balance  <= '0;
            drift    <= '0;
            sat_seen <= 1'b0;
            passes   <= '0;
            lock     <= 1'b0;
        end else if (window_end) begin
            count    <= '0;
            balance  <= '0;
            sat_seen <= 1'b0;
            if (pass) begin
                drift  <= drift_next;
                passes <= (passes == 4'd15) ? passes : passes + 4'd1;
                if (passes + 4'd1 >= run_length || passes == 4'd15) begin
                    lock <= 1'b1;
                    lol  <= 1'b0;
                end
            end else begin
                drift  <= '0;
                passes <= '0;
                lock   <= 1'b0;
                if (lock)
                    lol <= 1'b1;
            end
        end else begin
            count    <= count + 10'd1;
            balance  <= balance_next;
            drift    <= drift_next;
            sat_seen <= sat_seen || sat;
        end
    end

endmodule
