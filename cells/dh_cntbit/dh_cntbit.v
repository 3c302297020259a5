// dh_cntbit: counter bit in count mode, shift-register bit in read-out.
// The clock is muxed inside the cell, so a change of SHIFT is itself a clock
// edge whenever the newly selected clock is high. SHIFT may rise only while
// SCK is low, and may fall only while SCK is low after a complete zero-filling
// read-out (every CNT low then). The model keeps the mux, so a broken rule
// clocks the bit as the transistors do, and it prints a warning.
`timescale 1ns/1ps
module dh_cntbit (CNT, SI, SCK, SHIFT, Q);
  input CNT, SI, SCK, SHIFT;
  output Q;
  reg state;
  wire clock = SHIFT ? SCK : CNT;

  always @(posedge clock)
    state <= SHIFT ? SI : ~state;

  // shift rule
  always @(posedge SHIFT)
    if (SCK !== 1'b0) $display("%m: SHIFT rose while SCK was not low at %t", $time);
  always @(negedge SHIFT)
    if (SCK !== 1'b0 || CNT !== 1'b0) $display("%m: SHIFT fell while SCK or CNT was not low at %t", $time);

  buf (Q, state);
endmodule
