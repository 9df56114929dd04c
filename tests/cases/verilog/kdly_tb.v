// Testbench of the wikeep_kdly_1 model: CLKD_N is the inverse of CLK, and its delays are printed.
`timescale 1ns/1ps
module kdly_tb;
  reg CLK;
  wire CLKD_N;
  realtime clock_rise, clock_fall, line_rise, line_fall;
  integer cycle;

  wikeep_kdly_1 dut (.CLK(CLK), .CLKD_N(CLKD_N));

  // Record the edge times and take the delays at the end, because a model without delay moves
  // CLKD_N in the same time step as CLK.
  always @(posedge CLK)
    clock_rise = $realtime;
  always @(negedge CLK)
    clock_fall = $realtime;
  always @(posedge CLKD_N)
    line_rise = $realtime;
  always @(negedge CLKD_N)
    line_fall = $realtime;

  initial begin
    CLK = 0;
    for (cycle = 0; cycle < 2; cycle = cycle + 1) begin
      #2 CLK = 1;
      #2 if (CLKD_N !== 1'b0)
        $display("FAIL at %0.2f ns: CLKD_N = %b with CLK high", $realtime, CLKD_N);
      CLK = 0;
      #2 if (CLKD_N !== 1'b1)
        $display("FAIL at %0.2f ns: CLKD_N = %b with CLK low", $realtime, CLKD_N);
    end
    $display("fall %0.3f rise %0.3f", line_fall - clock_rise, line_rise - clock_fall);
    $finish;
  end
endmodule
