// Drives dh_hitlatch with HIT and CLR from and to unknown and prints P's state after each step.
`timescale 1ns/1ps
module dh_hitlatch_unknown_tb;
  reg HIT = 0, CLR = 0;
  wire P;
  integer step = 0;

  dh_hitlatch dut (.HIT(HIT), .CLR(CLR), .P(P));

  task show;
    begin
      #5 $display("step %0d %b", step, dut.state);
      step = step + 1;
    end
  endtask

  task clear;
    begin
      #5 CLR = 1;
      #5 CLR = 0;
    end
  endtask

  initial begin
    clear;
    show;                  // 0: CLR clears
    #5 HIT = 1;
    show;                  // 1: a clean rise sets
    #5 HIT = 0;
    clear;
    #5 HIT = 1'bx;
    show;                  // 2: a rise to unknown may set
    clear;
    #5 HIT = 1;
    show;                  // 3: so may a rise from unknown
    #5 HIT = 0;
    clear;
    #5 HIT = 1;
    #5 HIT = 1'bx;
    #5 HIT = 1;
    show;                  // 4: a set latch stays set through unknown HIT
    #5 HIT = 0;
    clear;
    #5 CLR = 1'bx;
    show;                  // 5: an unknown CLR leaves a clear latch clear
    #5 CLR = 0;
    #5 HIT = 1;
    #5 CLR = 1'bx;
    show;                  // 6: and a set latch unknown
    #5 CLR = 1;
    show;                  // 7: a known CLR clears again
    #5 HIT = 0;
    #5 CLR = 1'bx;
    #5 HIT = 1;
    show;                  // 8: a rise while CLR is unknown
    #5 CLR = 1;
    #5 $display("tb done");
    $finish;
  end
endmodule
