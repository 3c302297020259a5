// netlist writer case: escaped bus bits, a constant, an assignment to a port and a fill cell
module top (A, B, Y, Z);
  input A;
  input B;
  output Y;
  output Z;
  wire \n[0] ;
  wire [1:0] bus;
  nand2 g1 (.A(A), .B(B), .Y(\n[0] ));
  inv g2 (.A(\n[0] ), .Y(bus[1]));
  nand2 g3 (.A(bus[1]), .B(1'b1), .Y(Y));
  fill_1 FILLER_0_0 ();
  assign Z = bus[1];
endmodule
