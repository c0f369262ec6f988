// tb_sram16x16_march: March C- on the sram16x16 model, word-wide (background 0000 / FFFF):
//   up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
// Every read prints "read addr=A data=HHHH" (A in decimal) after the clock edge that performs it.
`timescale 1ns/1ps
module tb_sram16x16_march;
    reg clk = 0, csb = 1, web = 1;
    reg [3:0] addr = 0;
    reg [15:0] din = 0;
    wire [15:0] dout;
    integer a;
    sram16x16 dut (.clk(clk), .csb(csb), .web(web), .addr(addr), .din(din), .dout(dout));
    always #5 clk = ~clk;

    task wr(input [3:0] ad, input [15:0] d);
        begin
            @(negedge clk); csb = 0; web = 0; addr = ad; din = d;
            @(posedge clk); #1 csb = 1;
        end
    endtask
    task rd(input [3:0] ad);
        begin
            @(negedge clk); csb = 0; web = 1; addr = ad;
            @(posedge clk); #1 csb = 1;
            $display("read addr=%0d data=%04h", ad, dout);
        end
    endtask

    initial begin
        for (a = 0; a < 16; a = a + 1) wr(a, 16'h0000);
        for (a = 0; a < 16; a = a + 1) begin rd(a); wr(a, 16'hFFFF); end
        for (a = 0; a < 16; a = a + 1) begin rd(a); wr(a, 16'h0000); end
        for (a = 15; a >= 0; a = a - 1) begin rd(a); wr(a, 16'hFFFF); end
        for (a = 15; a >= 0; a = a - 1) begin rd(a); wr(a, 16'h0000); end
        for (a = 0; a < 16; a = a + 1) rd(a);
        // csb = 1 and a write must leave dout holding the last read word
        @(negedge clk); csb = 1; web = 1; addr = 4'd3;
        @(posedge clk); #1 $display("hold data=%04h", dout);
        $display("march done");
        $finish;
    end
endmodule
