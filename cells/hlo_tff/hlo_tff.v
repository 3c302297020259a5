// hlo_tff: a CML T flip-flop. Q toggles on each rising CK; RST (active high, while awake) gives state 0.
// SLEEP cuts every tail current, so Q and Q_N both rise to VDD and the state is lost. RST does
// nothing in sleep, so after a wake the state is unknown unless RST is high at the wake.
// With RST high, a rising CK lets the slave read the master's 1 before the reset device
// overturns it, so the state is unknown until CK falls or has stayed high for 2 ns.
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
  // rises once CK has stayed high for 2 ns (an inertial delay drops shorter high phases)
  wire #2 ck_settled = CK;

  always @(posedge CK or negedge CK or posedge ck_settled or posedge RST or posedge SLEEP or negedge SLEEP)
    if (SLEEP !== 1'b0) state <= 1'bx;
    else if (RST === 1'b1) begin
      // a rise, or an edge from or to unknown: the reset may not have won yet
      if (CK !== 1'b0 && ck_before !== CK) state <= 1'bx;
      else state <= 1'b0;
    end
    // A CK edge from or to unknown may or may not have toggled the state.
    else if (ck_before === 1'b0 && CK === 1'b1) state <= !state;
    else if (ck_before !== 1'b1 && CK !== 1'b0 && ck_before !== CK) state <= 1'bx;

  assign Q = SLEEP ? 1'b1 : state;
  assign Q_N = SLEEP ? 1'b1 : !state;
endmodule
