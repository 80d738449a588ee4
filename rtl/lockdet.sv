// Lock and loss-of-lock detection over windows of the bang-bang sign

module lockdet (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        freeze,
    input  logic        early,
    input  logic        sat,
    input  logic [9:0]  window,
    input  logic [9:0]  threshold,
    output logic        lock,
    output logic        lol
);

    logic [9:0]         count;
    logic signed [11:0] balance;
    logic signed [11:0] balance_next;
    logic               sat_seen;
    logic [10:0]        magnitude, limit;
    logic               window_end, pass;

    assign balance_next = balance + (early ? -12'sd1 : 12'sd1);
    assign magnitude    = balance_next < 0 ? 11'(-balance_next) : 11'(balance_next);
    assign window_end   = count + 10'd1 >= window;
    // Once locked, a window fails only at half as much again, so a loop whose integrator is still
    // settling in tracking gear does not chatter between lock and loss of lock.
    assign limit        = lock ? {1'b0, threshold} + {2'b00, threshold[9:1]} : {1'b0, threshold};
    assign pass         = magnitude < limit && !sat_seen && !sat;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            balance  <= '0;
            sat_seen <= 1'b0;
            lock     <= 1'b0;
            lol      <= 1'b0;
        end else if (freeze) begin
            count <= count;
        end else if (!active) begin
            count    <= '0;
            balance  <= '0;
            sat_seen <= 1'b0;
            lock     <= 1'b0;
        end else if (window_end) begin
            count    <= '0;
            balance  <= '0;
            sat_seen <= 1'b0;
            lock     <= pass;
            if (pass)
                lol <= 1'b0;
            else if (lock)
                lol <= 1'b1;
        end else begin
            count    <= count + 10'd1;
            balance  <= balance_next;
            sat_seen <= sat_seen || sat;
        end
    end

endmodule
