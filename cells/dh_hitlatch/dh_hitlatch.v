// dh_hitlatch: a rising HIT edge sets P, CLR clears it and holds it clear.
`timescale 1ns/1ps
module dh_hitlatch (HIT, CLR, P);
  input HIT, CLR;
  output P;
  reg state;

  always @(posedge HIT or posedge CLR)
    if (CLR) state <= 1'b0;
    else state <= 1'b1;

  buf (P, state);
endmodule
