// A rising-edge flip-flop drives D0 of the domino multiplexer, and a latch transparent while CLK is high captures Z.
module d0_driver (CLK, DIN, ZOUT);
  input CLK, DIN;
  output ZOUT;
  wire d0, z, high, low;

  sg13g2_tiehi tie_high (.L_HI(high));
  sg13g2_tielo tie_low (.L_LO(low));
  sg13g2_dfrbpq_1 launch (.CLK(CLK), .D(DIN), .RESET_B(high), .Q(d0));

  wikeep_dmux16_conv_1 dut (.CLK(CLK), .Z(z),
    .RS0(high), .RS1(low), .RS2(low), .RS3(low), .RS4(low), .RS5(low), .RS6(low), .RS7(low),
    .RS8(low), .RS9(low), .RS10(low), .RS11(low), .RS12(low), .RS13(low), .RS14(low), .RS15(low),
    .D0(d0), .D1(low), .D2(low), .D3(low), .D4(low), .D5(low), .D6(low), .D7(low),
    .D8(low), .D9(low), .D10(low), .D11(low), .D12(low), .D13(low), .D14(low), .D15(low));

  sg13g2_dlhq_1 capture (.GATE(CLK), .D(z), .Q(ZOUT));
endmodule
