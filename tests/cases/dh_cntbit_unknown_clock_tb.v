// Drives dh_cntbit with clock edges from and to unknown and prints the stored bit after each step.
`timescale 1ns/1ps
module dh_cntbit_unknown_clock_tb;
  reg CNT = 0, SI = 0, SCK = 0, SHIFT = 1;
  wire Q;
  integer step = 0;

  dh_cntbit dut (.CNT(CNT), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .Q(Q));

  task show;
    begin
      #5 $display("step %0d %b", step, dut.state);
      step = step + 1;
    end
  endtask

  task store(input value);
    begin
      SHIFT = 1;
      SI = value;
      #5 SCK = 1;
      #5 SCK = 0;
      #5 SHIFT = 0;
      SI = 0;
    end
  endtask

  initial begin
    // count mode
    store(0);
    #5 CNT = 1;
    show;                  // 0: a clean rise toggles
    #5 CNT = 0;
    #5 CNT = 1'bx;
    show;                  // 1: a rise to unknown may toggle
    #5 CNT = 0;
    store(0);
    #5 CNT = 1'bz;
    show;                  // 2: so may a rise to a floating clock
    #5 CNT = 0;
    store(1);
    #5 CNT = 1;
    #5 CNT = 1'bx;
    show;                  // 3: a fall to unknown cannot clock

    // shift mode
    #5 CNT = 0;
    store(0);
    SHIFT = 1;
    #5 SCK = 1'bx;
    show;                  // 4: an unknown edge that stores the bit it holds
    #5 SI = 1;
    #5 SCK = 1;
    show;                  // 5: a rise from unknown with other data
    #5 SCK = 0;
    SI = 0;
    #5 SCK = 1;
    show;                  // 6: a clean rise stores again
    #5 SCK = 0;
    #5 $display("tb done");
    $finish;
  end
endmodule
