// rails_inverters: three of the kit's inverters in a chain, a netlist for the rails floorplan case
module rails_inverters (A, Y);
  input A;
  output Y;
  wire n1, n2;

  sg13g2_inv_1 inv0 (.A(A), .Y(n1));
  sg13g2_inv_1 inv1 (.A(n1), .Y(n2));
  sg13g2_inv_1 inv2 (.A(n2), .Y(Y));
endmodule
