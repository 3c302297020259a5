// case_ff: a model whose specify block the writer replaces
module case_ff (CK, D, EN, Q);
  input CK, D, EN;
  output Q;
  reg state;
  always @(posedge CK) state <= D;
  buf (Q, state);
endmodule
