// one latch on CLK and one behind a buffer, for the CLK arrival measurement
module busmux (CLK, D, Q0, Q1);
  input CLK, D;
  output Q0, Q1;
  wire clk_late;
  sg13g2_buf_1 clock_buffer (.A(CLK), .X(clk_late));
  sg13g2_dlhq_1 early (.D(D), .GATE(CLK), .Q(Q0));
  sg13g2_dlhq_1 late (.D(D), .GATE(clk_late), .Q(Q1));
endmodule
