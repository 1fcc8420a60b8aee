// test case for tests/test_liberty.py, written by hand: the macro alone on two clocks
module clocked_macro(input clk0, input clk1, input [7:0] a0, input [7:0] a1, output [31:0] q0, output [31:0] q1);
  sram_1rw1r_32_256_8_sky130 u_mem (.clk0(clk0), .clk1(clk1), .csb0(1'b0), .csb1(1'b0), .web0(1'b1),
    .wmask0(4'b1111), .addr0(a0), .addr1(a1), .din0(32'b0), .dout0(q0), .dout1(q1));
endmodule
