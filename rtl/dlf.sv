// Proportional-integral loop filter with gear shifting, dither input and end-code saturation.
// Each REF cycle the bang-bang sign e moves the integrator I by alpha and the output to
// y = I + beta*e + d, where d is the calibration's +-beta/4 dither. Both are held inside
// [0, 2^9 - 2^-F] so the fine code can never wrap. The REF edge that samples e registers y, and dsm
// turns it into the fine code on the next edge.

module dlf #(
    parameter int F = 14
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          run,
    input  logic          freeze,
    input  logic          load,
    input  logic [8:0]    load_code,
    input  logic          early,
    input  logic [2:0]    gear,
    input  logic [15:0]   beta_track,
    input  logic          dither_on,
    input  logic          dither_up,
    output logic [8+F:0]  y,
    output logic          sat,
    output logic          int_high,
    output logic          int_low
);

    localparam int W = 9 + F;
    localparam logic [W-1:0] TOP = '1;

    logic [W-1:0] integ, y_next;
    logic [W-1:0] alpha_next, beta_next, quarter, plain, plus, minus;
    logic [W-1:0] alpha, rise, fall;
    logic [W:0]   integ_up, y_up;
    logic [W:0]   integ_down, y_down;
    logic         integ_over, y_over, integ_under, y_under;

    // gains in units of 2^-F LSB: beta halves from 32 LSB, alpha is beta/32 in gears 1 to 6
    always_comb begin
        if (gear == 3'd7) begin
            beta_next  = W'(beta_track);
            alpha_next = W'(beta_track >> 8);
        end else begin
            beta_next  = W'(1) << (5 + F - int'(gear));
            alpha_next = (gear == 3'd0) ? W'(1) << (1 + F) : W'(1) << (F - int'(gear));
        end
    end

    // The dither's enable comes late from the sequencer's state, so it only selects between sums.
    assign quarter = beta_next >> 2;
    assign plain   = alpha_next + beta_next;
    assign plus    = plain + quarter;
    assign minus   = plain - quarter;

    // Gains and dither are registered to keep the decode and the kick adders off the code path. A
    // gear step takes effect one REF cycle late, and so does each dither sign.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha <= W'(1) << (1 + F);
            rise  <= (W'(1) << (1 + F)) + (W'(1) << (5 + F));
            fall  <= (W'(1) << (1 + F)) + (W'(1) << (5 + F));
        end else if (!freeze) begin
            alpha <= alpha_next;
            rise  <= !dither_on ? plain : dither_up ? plus : minus;
            fall  <= !dither_on ? plain : dither_up ? minus : plus;
        end
    end

    // Both signs are worked out from the registers, so early only drives the final select. Alpha,
    // beta and the dither (at most beta/4) act in the same direction, so clamping the whole kick
    // once gives the same y as clamping I first.
    assign integ_up    = {1'b0, integ} + {1'b0, alpha};
    assign y_up        = {1'b0, integ} + {1'b0, rise};
    assign integ_down  = {1'b0, integ} - {1'b0, alpha};
    assign y_down      = {1'b0, integ} - {1'b0, fall};
    assign integ_over  = integ_up[W];
    assign y_over      = y_up[W];
    assign integ_under = integ_down[W];
    assign y_under     = y_down[W];

    always_comb begin
        if (!run || freeze)
            y_next = integ;
        else if (early)
            y_next = y_under ? '0 : y_down[W-1:0];
        else
            y_next = y_over ? TOP : y_up[W-1:0];
    end

    assign int_high = run && !freeze && !early && integ_over;
    assign int_low  = run && !freeze && early && integ_under;
    assign sat      = run && !freeze && (early ? y_under : y_over);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            y <= W'(256) << F;
        else if (!freeze)
            y <= y_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integ <= W'(256) << F;
        else if (freeze)
            integ <= integ;
        else if (load)
            integ <= W'(load_code) << F;
        else if (run && early)
            integ <= integ_under ? '0 : integ_down[W-1:0];
        else if (run)
            integ <= integ_over ? TOP : integ_up[W-1:0];
    end

endmodule
