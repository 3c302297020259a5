// netlist writer case: an instance connected by position, which the writer refuses
module top (A, Y);
  input A;
  output Y;
  inv g1 (Y, A);
endmodule
