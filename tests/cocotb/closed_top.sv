// aitq_logic for the closed-loop cases, with ph0 running as the DIV clock
`timescale 1ns/1ps

module closed_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        qlag,
    input  logic        ahi_i,
    input  logic        ahi_q,
    input  logic [7:0]  ph,
    input  logic        div_run,

    input  logic        we,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic [4:0]  coarse,
    output logic [8:0]  fine,
    output logic [3:0]  tail,
    output logic        bias_en,
    output logic        div_rst,
    output logic        lock,
    output logic        lol,
    output logic        track,
    output logic        sat,
    output logic        fail,
    output logic [2:0]  gear
);

    // The model gives the Johnson state at each REF edge only. Half a DIV period later every bit is
    // inverted, so we invert ph from 2 ns to 6 ns after the edge, clear of the edges that sample it.
    logic half = 1'b0;

    always @(posedge clk) begin
        if (div_run) begin
            #2 half = 1'b1;
            #4 half = 1'b0;
        end
    end

    aitq_logic u_logic (
        .clk, .rst_n, .early, .qlag, .ahi_i, .ahi_q, .ph(ph ^ {8{half}}), .we, .addr, .wdata, .rdata,
        .coarse, .fine, .tail, .bias_en, .div_rst, .lock, .lol, .track, .sat, .fail, .gear
    );

endmodule
