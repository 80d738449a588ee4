// Tracking-gear beta servo on the lag-one sign autocorrelation.
// Over each window we count agreements minus disagreements of e[n] and e[n-1]. More agreement than
// the set value means long runs of one sign, so the loop gain is short and beta grows by 1/16; less
// means beta shrinks by 1/16. Beta stays at its register value while the servo is off or out of
// tracking gear.

module bwservo #(
    parameter int          WINDOW   = 256,
    parameter logic [15:0] BETA_MIN = 16'd512,
    parameter logic [15:0] BETA_MAX = 16'd32768
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               active,
    input  logic               freeze,
    input  logic               early,
    input  logic signed [9:0]  setpoint,
    input  logic [15:0]        beta_init,
    output logic [15:0]        beta
);

    localparam int CW = $clog2(WINDOW);

    logic [CW-1:0]       count;
    logic signed [10:0]  correlation, correlation_next;
    logic                last_early, primed;
    logic signed [10:0]  target;
    logic [16:0]         beta_up;
    logic [15:0]         beta_down;

    assign correlation_next = correlation + ((early == last_early) ? 11'sd1 : -11'sd1);
    assign target           = {setpoint[9], setpoint};
    assign beta_up          = {1'b0, beta} + {5'b0, beta[15:4]};
    assign beta_down        = beta - {4'b0, beta[15:4]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            beta        <= 16'd4096;
            count       <= '0;
            correlation <= '0;
            last_early  <= 1'b0;
            primed      <= 1'b0;
        end else if (freeze) begin
            beta <= beta;
        end else if (!(enable && active)) begin
            beta        <= beta_init;
            count       <= '0;
            correlation <= '0;
            primed      <= 1'b0;
        end else if (!primed) begin
            last_early <= early;
            primed     <= 1'b1;
        end else begin
            last_early <= early;
            count      <= count + 1'b1;
            if (count == CW'(WINDOW - 1)) begin
                correlation <= '0;
                if (correlation_next > target)
                    beta <= (beta_up > 17'(BETA_MAX)) ? BETA_MAX : beta_up[15:0];
                else if (correlation_next < target)
                    beta <= (beta_down < BETA_MIN) ? BETA_MIN : beta_down;
            end else begin
                correlation <= correlation_next;
            end
        end
    end

endmodule
