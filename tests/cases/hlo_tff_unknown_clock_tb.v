// Drives hlo_tff with CK edges from and to unknown and prints the state after each step.
`timescale 1ns/1ps
module hlo_tff_unknown_clock_tb;
  reg CK = 0, RST = 0, SLEEP = 0;
  wire Q, Q_N;
  integer step = 0;

  hlo_tff dut (.CK(CK), .CK_N(~CK), .Q(Q), .Q_N(Q_N), .SLEEP(SLEEP), .RST(RST), .VBN(1'b1));

  task show;
    begin
      #5 $display("step %0d %b", step, dut.state);
      step = step + 1;
    end
  endtask

  task reset;
    begin
      #5 RST = 1;
      #5 RST = 0;
    end
  endtask

  initial begin
    reset;
    show;                  // 0: RST gives 0
    #5 CK = 1;
    show;                  // 1: a clean rise toggles
    #5 CK = 0;
    #5 CK = 1'bx;
    show;                  // 2: a rise to unknown may toggle
    #5 CK = 0;
    reset;
    #5 CK = 1'bx;
    reset;
    #5 CK = 1;
    show;                  // 3: so may a rise from unknown
    #5 CK = 0;
    reset;
    #5 CK = 1;
    #5 CK = 1'bx;
    show;                  // 4: a fall to unknown cannot toggle
    #5 CK = 0;
    #5 $display("tb done");
    $finish;
  end
endmodule
