// Lock and loss of lock from windows of the bang-bang sign and of the divider's Johnson phase.
// A window passes when the filter never saturated and the Johnson phase has moved by at most one
// 2 GHz clock since the run of passing windows began. A run must start with a window in which e is
// balanced, and lock needs a run of passes, because one window of e can balance while cycles slip.
// After a gap in REF we start again from no lock, with `lol` set.

module lockdet (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              active,
    input  logic              freeze,
    input  logic              gap,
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
    // Only the window that starts a run must balance e. In tracking gear the bang-bang steps are
    // smaller than the DCO's wander over a cycle, so a loop in lock can hold one sign for a whole
    // window, and at tt one start in four waited 4.6 us for four balanced windows in a row.
    assign pass         = (lock || passes != 4'd0 || magnitude < {1'b0, threshold}) && !sat_seen && !sat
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
        end else if (gap) begin
            // ahead of HOLD, so that a lock held in HOLD cannot outlast a gap in REF
            count    <= '0;
            balance  <= '0;
            drift    <= '0;
            sat_seen <= 1'b0;
            passes   <= '0;
            lock     <= 1'b0;
            lol      <= 1'b1;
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

// REF-activity check, clocked by DIV (ph0), which keeps running from the free-running DCO when REF stops.
// REF flips a toggle on every edge, and we carry it into the DIV domain through two flops. When it has not
// changed for LIMIT DIV periods, `missing` rises, and the top level clears `lock` and sets `lol` with it
// at once. Once REF is back, its own two flops bring `missing` over as `gap`, and `missing` falls only
// after `gap` has come back to the DIV domain, so the REF side sees every loss however short.

module refcheck #(
    // DIV periods without a REF edge before REF counts as missing. A REF period may last up to
    // LIMIT - 1 DIV periods, which leaves room for the top band against a reference 20 % low.
    parameter int LIMIT = 8
) (
    input  logic clk,
    input  logic div,
    input  logic rst_n,
    output logic missing,
    output logic gap
);

    localparam int WIDTH = $clog2(LIMIT + 1);

    logic             toggle;
    logic [1:0]       missing_pipe;
    logic [1:0]       div_reset_pipe;
    logic             div_rst_n;
    logic [2:0]       toggle_pipe;
    logic [1:0]       gap_pipe;
    logic [WIDTH-1:0] count, count_next;
    logic             edge_seen;

    // REF side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle       <= 1'b0;
            missing_pipe <= '0;
        end else begin
            toggle       <= !toggle;
            missing_pipe <= {missing_pipe[0], missing};
        end
    end
    assign gap = missing_pipe[1];

    // DIV side reset: asynchronous assert, release on DIV
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            div_reset_pipe <= '0;
        else
            div_reset_pipe <= {div_reset_pipe[0], 1'b1};
    end
    assign div_rst_n = div_reset_pipe[1];

    assign edge_seen  = toggle_pipe[2] != toggle_pipe[1];
    assign count_next = edge_seen ? '0 : count + WIDTH'(count != WIDTH'(LIMIT));

    // Once set, `missing` waits for REF edges and for the REF side's `gap`, which says that side has
    // cleared its lock detector.
    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_pipe <= '0;
            gap_pipe    <= '0;
            count       <= '0;
            missing     <= 1'b0;
        end else begin
            toggle_pipe <= {toggle_pipe[1:0], toggle};
            gap_pipe    <= {gap_pipe[0], gap};
            count       <= count_next;
            missing     <= count_next == WIDTH'(LIMIT) || (missing && !gap_pipe[1]);
        end
    end

endmodule
