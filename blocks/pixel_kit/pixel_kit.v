// pixel_kit: the pixel's read-out built from the kit's standard cells only, as the
// standby-current reference. The hit latch is a flip-flop clocked by HIT with D high,
// cleared through a kit delay gate from its own output, so each rising HIT edge makes
// one count pulse. An AND gate passes the pulse while SHUTTER is high, and eight bits
// form the same ripple down counter and SI-to-SO shift chain as the pixel's dh_cntbit.
`timescale 1ns/1ps
module pixel_kit (HIT, SHUTTER, SI, SCK, SHIFT, SO);
  input HIT, SHUTTER, SI, SCK, SHIFT;
  output SO;

  reg p;
  wire clr, cnt0;
  wire [7:0] q;

  // hit latch and count pulse
  always @(posedge HIT or posedge clr)
    if (clr) p <= 1'b0;
    else p <= 1'b1;

  (* keep *) sg13g2_dlygate4sd3_1 pulse_delay (.A(p), .X(clr));
  (* keep *) sg13g2_and2_1 shutter_gate (.A(p), .B(SHUTTER), .X(cnt0));

  // counter and shift chain
  pixel_kit_bit bit0 (.CNT(cnt0), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .Q(q[0]));
  pixel_kit_bit bit1 (.CNT(q[0]), .SI(q[0]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[1]));
  pixel_kit_bit bit2 (.CNT(q[1]), .SI(q[1]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[2]));
  pixel_kit_bit bit3 (.CNT(q[2]), .SI(q[2]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[3]));
  pixel_kit_bit bit4 (.CNT(q[3]), .SI(q[3]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[4]));
  pixel_kit_bit bit5 (.CNT(q[4]), .SI(q[4]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[5]));
  pixel_kit_bit bit6 (.CNT(q[5]), .SI(q[5]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[6]));
  pixel_kit_bit bit7 (.CNT(q[6]), .SI(q[6]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[7]));

  assign SO = q[7];
endmodule

// pixel_kit_bit: one counter bit, toggling on a rising CNT in count mode and taking SI
// on a rising SCK in read-out (SHIFT high), like dh_cntbit.
module pixel_kit_bit (CNT, SI, SCK, SHIFT, Q);
  input CNT, SI, SCK, SHIFT;
  output Q;
  reg Q;
  wire clock;

  // The clock is selected by a kit mux, as in dh_cntbit. Logic that synthesis chose
  // for it could glitch when SHIFT changes, so the mux is instantiated and kept.
  (* keep *) sg13g2_mux2_1 clock_mux (.A0(CNT), .A1(SCK), .S(SHIFT), .X(clock));

  always @(posedge clock)
    Q <= SHIFT ? SI : ~Q;
endmodule
