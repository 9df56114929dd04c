// Testbench of the wikeep_dmux16_conv_1 model in one case, chosen by +case=late, +case=drop or +case=two_rs.
`timescale 1ns/1ps
module misuse_tb;
  reg CLK;
  reg [15:0] RS, D;
  reg [8*8:1] name;
  reg next;
  wire Z;

  wikeep_dmux16_conv_1 dut (.CLK(CLK), .Z(Z),
    .RS0(RS[0]), .RS1(RS[1]), .RS2(RS[2]), .RS3(RS[3]), .RS4(RS[4]), .RS5(RS[5]), .RS6(RS[6]), .RS7(RS[7]),
    .RS8(RS[8]), .RS9(RS[9]), .RS10(RS[10]), .RS11(RS[11]), .RS12(RS[12]), .RS13(RS[13]), .RS14(RS[14]), .RS15(RS[15]),
    .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
    .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]));

  // flip-flop driving D0 in the drop case
  always @(posedge CLK)
    if (name == "drop")
      D[0] <= next;

  task expect_z;
    input value;
    begin
      if (Z !== value)
        $display("FAIL at %0.2f ns: Z = %b, expected %b", $realtime, Z, value);
      else
        $display("ok at %0.2f ns: Z = %b", $realtime, Z);
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "none";
    CLK = 0; RS = 0; D = 0; next = 0;

    if (name == "late") begin
      // D0 rises during evaluation, and falls only once CLK has fallen
      #0.5 RS[0] = 1;
      #0.5 CLK = 1;
      #0.5 expect_z(0);
      D[0] = 1;
      #0.1 expect_z(1);
      #0.4 CLK = 0;
      #0.1 expect_z(0);
      #0.4 D[0] = 0;
      #0.5 CLK = 1;
      #0.5 expect_z(0);
      $display("done");
    end else if (name == "drop") begin
      // the flip-flop raises D0 at the first CLK rise and drops it at the second
      #0.5 RS[0] = 1; next = 1;
      #0.5 CLK = 1;
      #0.5 expect_z(1);
      next = 0;
      #0.5 CLK = 0;
      #1.0 CLK = 1;
      #0.5 expect_z(1);
      $display("done");
    end else if (name == "two_rs") begin
      #0.5 RS[0] = 1; RS[1] = 1;
      #0.5 CLK = 1;
      #0.5 expect_z(0);
      $display("done");
    end else
      $display("FAIL: unknown case %0s", name);
    $finish;
  end
endmodule
