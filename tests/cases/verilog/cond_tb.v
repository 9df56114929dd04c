// Testbench of the wikeep_dmux16_cond_1 model fed by the wikeep_kdly_1 model, in the case given by +case=NAME.
`timescale 1ns/1ps
module cond_tb;
  reg CLK;
  reg [15:0] RS, D;
  reg [8*8:1] name;
  reg pulse;
  wire line, CLKD_N, Z;
  integer cycle;

  wikeep_kdly_1 delay (.CLK(CLK), .CLKD_N(line));

  // broken delay lines: late falls only in the precharge, early rises only in the evaluation
  always @(negedge CLK)
    if (name == "late") begin
      #0.2 pulse = 0;
      #0.3 pulse = 1;
    end
  always @(posedge CLK)
    if (name == "early") begin
      #0.2 pulse = 1;
      #0.3 pulse = 0;
    end

  assign CLKD_N = name == "stuck1" ? 1'b1
                : name == "stuck0" ? 1'b0
                : name == "tied" ? CLK
                : name == "late" || name == "early" ? pulse
                : name == "floating" ? 1'bz
                : line;

  wikeep_dmux16_cond_1 dut (.CLK(CLK), .CLKD_N(CLKD_N), .Z(Z),
    .RS0(RS[0]), .RS1(RS[1]), .RS2(RS[2]), .RS3(RS[3]), .RS4(RS[4]), .RS5(RS[5]), .RS6(RS[6]), .RS7(RS[7]),
    .RS8(RS[8]), .RS9(RS[9]), .RS10(RS[10]), .RS11(RS[11]), .RS12(RS[12]), .RS13(RS[13]), .RS14(RS[14]), .RS15(RS[15]),
    .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
    .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]));

  task expect_z;
    input value;
    begin
      if (Z !== value)
        $display("FAIL at %0.2f ns: Z = %b, expected %b", $realtime, Z, value);
      if (line !== ~CLK)
        $display("FAIL at %0.2f ns: delay line at %b with CLK at %b", $realtime, line, CLK);
    end
  endtask

  // RS0 and D0 stay high, so Z rises in every evaluation; CLK rises at 2, 6, 10 and 14 ns
  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "none";
    CLK = 0; RS = 0; D = 0; pulse = name != "early";
    #1 RS[0] = 1; D[0] = 1;
    if (name == "two_rs")
      RS[1] = 1;
    for (cycle = 0; cycle < 4; cycle = cycle + 1) begin
      #1 CLK = 1;
      #1 if (name == "drop" && cycle == 3)
        D[0] = 0;
      #0.5 expect_z(1);
      #0.5 CLK = 0;
      #1 expect_z(0);
    end
    if (name == "good" || name == "stuck1" || name == "stuck0" || name == "tied" || name == "floating"
        || name == "late" || name == "early" || name == "drop" || name == "two_rs")
      $display("done");
    else
      $display("FAIL: unknown case %0s", name);
    $finish;
  end
endmodule
