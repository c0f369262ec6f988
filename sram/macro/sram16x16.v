// sram16x16: behavioural model of the 16-word x 16-bit SRAM macro.
// Synchronous: on the rising edge of clk with csb = 0, web = 1 reads mem[addr] into dout;
// web = 0 writes din into mem[addr] (dout keeps its value). csb = 1: nothing happens, dout holds.
`timescale 1ns/1ps
module sram16x16 (
    input  wire        clk,
    input  wire        csb,
    input  wire        web,
    input  wire [3:0]  addr,
    input  wire [15:0] din,
    output reg  [15:0] dout
);
    reg [15:0] mem [0:15];
    always @(posedge clk) begin
        if (!csb) begin
            if (web) dout <= mem[addr];
            else     mem[addr] <= din;
        end
    end
endmodule
