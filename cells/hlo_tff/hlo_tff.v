// hlo_tff: a CML T flip-flop. Q toggles on each rising CK; RST (active high) gives state 0.
// SLEEP cuts every tail current, so Q and Q_N both rise to VDD and the state is lost until a reset.
// CK_N is CK's complement and Q_N is Q's while awake; the model follows CK alone.
`timescale 1ns/1ps
module hlo_tff (CK, CK_N, Q, Q_N, SLEEP, RST, VBN);
  input CK, CK_N, SLEEP, RST;
  // tail bias, no logic
  input VBN;
  output Q, Q_N;
  reg state;

  // CK's level 1 ps before, which each edge is judged from
  wire #0.001 ck_before = CK;

  // A CK edge from or to unknown may or may not have toggled the state.
  always @(posedge CK or posedge RST or posedge SLEEP)
    if (RST) state <= 1'b0;
    else if (SLEEP) state <= 1'bx;
    else if (ck_before === 1'b0 && CK === 1'b1) state <= !state;
    else if (ck_before !== 1'b1 && CK !== 1'b0 && ck_before !== CK) state <= 1'bx;

  assign Q = SLEEP ? 1'b1 : state;
  assign Q_N = SLEEP ? 1'b1 : !state;
endmodule
