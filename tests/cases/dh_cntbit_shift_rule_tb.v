// Steps SHIFT with the rule kept and broken, so that the model's warnings can be counted.
`timescale 1ns/1ps
module dh_cntbit_shift_rule_tb;
  reg CNT = 0, SI = 0, SCK = 0, SHIFT = 0;
  wire Q;

  dh_cntbit dut (.CNT(CNT), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .Q(Q));

  initial begin
    // rule kept: SHIFT rises and falls with SCK and CNT low, and SCK clocks in between
    #10 SHIFT = 1;
    #10 SCK = 1;
    #10 SCK = 0;
    #10 SHIFT = 0;
    // rule kept: SHIFT rises with CNT high, which only the falling edge forbids
    #10 CNT = 1;
    #10 SHIFT = 1;
    #10 CNT = 0;
    #10 SHIFT = 0;
    // SHIFT rises with SCK high, then falls within the rule: one warning, at 100 ns
    #10 SCK = 1;
    #10 SHIFT = 1;
    #10 SCK = 0;
    #10 SHIFT = 0;
    // SHIFT rises within the rule, then falls with SCK high: one warning, at 150 ns
    #10 SHIFT = 1;
    #10 SCK = 1;
    #10 SHIFT = 0;
    #10 SCK = 0;
    // SHIFT rises within the rule, then falls with CNT high: one warning, at 190 ns
    #10 SHIFT = 1;
    #10 CNT = 1;
    #10 SHIFT = 0;
    #10 CNT = 0;
    #10 $display("tb done at %0t", $time);
    $finish;
  end
endmodule
