// First-order delta-sigma from the filter output to the 9-bit fine code
//
// In MANUAL the code register takes the FINE register instead, so that the fine outputs leave a flop
// with no select after it: the code path from REF to the fine bank is part of the loop's latency.

module dsm #(
    parameter int F = 14
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          freeze,
    input  logic          manual,
    input  logic [8:0]    manual_code,
    input  logic [8+F:0]  y,
    output logic [8:0]    code
);

    logic [F-1:0] residue;
    logic [F:0]   sum;
    logic [9:0]   rounded;

    assign sum     = {1'b0, residue} + {1'b0, y[F-1:0]};
    assign rounded = {1'b0, y[8+F:F]} + 10'(sum[F]);

    // A carry out of code 511 is dropped rather than wrapped to 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            code    <= 9'd256;
        end else begin
            if (!freeze)
                residue <= sum[F-1:0];
            if (manual)
                code <= manual_code;
            else if (!freeze)
                code <= rounded[9] ? 9'd511 : rounded[8:0];
        end
    end

endmodule
