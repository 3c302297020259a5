// hlo_tff: a CML T flip-flop. Q toggles on each rising CK; RST (active high, while awake) gives state 0.
// SLEEP cuts every tail current, so Q and Q_N both rise to VDD and the state is lost. RST does
// nothing in sleep, so after a wake the state is unknown unless RST is high at the wake.
// Each CK edge leaves a latch near balance, and the 2 um reset device takes up to 0.9 ns to
// overturn the latching pair, longer than a phase of a fast clock. So under RST the state is 0
// where CK has stayed at one known level for 2 ns, and unknown otherwise.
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
  // CK's changes so far, and the same count once CK has not changed for 2 ns (an inertial delay
  // drops the shorter gaps)
  reg [31:0] ck_changes = 0;
  always @(CK) ck_changes = ck_changes + 1;
  wire [31:0] #2 ck_changes_held = ck_changes;

  always @(posedge CK or negedge CK or ck_changes_held or posedge RST or posedge SLEEP or negedge SLEEP)
    if (SLEEP !== 1'b0) state <= 1'bx;
    // CK quiet for 2 ns at a known level, read here and not through a wire, which may lag
    else if (RST === 1'b1)
      state <= (ck_changes_held === ck_changes && ck_before === CK && (CK === 1'b0 || CK === 1'b1)) ? 1'b0 : 1'bx;
    // A CK edge from or to unknown may or may not have toggled the state.
    else if (ck_before === 1'b0 && CK === 1'b1) state <= !state;
    else if (ck_before !== 1'b1 && CK !== 1'b0 && ck_before !== CK) state <= 1'bx;

  assign Q = SLEEP ? 1'b1 : state;
  assign Q_N = SLEEP ? 1'b1 : !state;
endmodule
