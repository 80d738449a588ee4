// Frequency error in 2 GHz clocks a window, from the divider's Johnson state.
// We synchronise ph[7:0] every REF cycle, decode it to 0..15 and add up how far each modulo-16
// step differs from 16. Only one ph bit moves at a time, so a sample taken mid-transition still reads
// a neighbouring state and the error does not build up. A positive result means the DCO runs fast.
// The step of every cycle also goes to the lock detector.

module bandcnt (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         ph,
    input  logic               start,
    input  logic [7:0]         window,
    output logic signed [11:0] error,
    output logic               done,
    output logic signed [3:0]  step
);

    logic [7:0]         ph_meta, ph_sync;
    logic [3:0]         state, previous;
    logic signed [11:0] step_wide;
    logic signed [11:0] total;
    logic [7:0]         count;
    logic               busy;

    // ph0 takes the inverted ph7, so 0x00, 0x01, 0x03 .. 0xff, 0xfe .. 0x80 read 0 to 15.
    function automatic logic [3:0] johnson(input logic [7:0] bits);
        logic [3:0] ones;
        ones = '0;
        for (int i = 0; i < 8; i++)
            ones = ones + 4'(bits[i]);
        if (bits[0] || ones == 4'd0)
            return ones;
        return 4'd0 - ones;
    endfunction

    // the decoded state is registered to keep the decode off the lock detector's path
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph_meta <= '0;
            ph_sync <= '0;
            state   <= '0;
        end else begin
            ph_meta <= ph;
            ph_sync <= ph_meta;
            state   <= johnson(ph_sync);
        end
    end

    assign step      = $signed(state - previous);
    assign step_wide = {{8{step[3]}}, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            total    <= '0;
            count    <= '0;
            error    <= '0;
            done     <= 1'b0;
            busy     <= 1'b0;
        end else begin
            previous <= state;
            done     <= 1'b0;
            if (start) begin
                total <= '0;
                count <= '0;
                busy  <= 1'b1;
            end else if (busy) begin
                total <= total + step_wide;
                count <= count + 8'd1;
                if (count + 8'd1 >= window) begin
                    error <= total + step_wide;
                    done  <= 1'b1;
                    busy  <= 1'b0;
                end
            end
        end
    end

endmodule
