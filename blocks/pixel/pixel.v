// pixel: the read-out of one photon-counting pixel, first form.
// dh_hitlatch turns a rising HIT edge into one count pulse P: a kit delay gate
// feeds P back to CLR, so P falls a delay after it rose. A kit AND gate passes
// the pulse while SHUTTER is high (dh_shutter takes its place later). Eight
// dh_cntbit form a ripple down counter: bit 0 is clocked by the gated pulse and
// bit i by Q of bit i-1, each toggling on a rising edge. In read-out (SHIFT
// high) the same bits form a shift chain from SI through bit 0 to bit 7, whose
// Q is SO; the chain is read MSB first while SI fills it with zeros.
// Structural, for the flow and for Icarus with the cells' Verilog models.
`timescale 1ns/1ps
module pixel (HIT, SHUTTER, SI, SCK, SHIFT, SO);
  input HIT, SHUTTER, SI, SCK, SHIFT;
  output SO;

  wire p, clr, cnt0;
  wire [7:0] q;

  dh_hitlatch hitlatch (.HIT(HIT), .CLR(clr), .P(p));
  sg13g2_dlygate4sd3_1 pulse_delay (.A(p), .X(clr));
  sg13g2_and2_1 shutter_gate (.A(p), .B(SHUTTER), .X(cnt0));

  dh_cntbit bit0 (.CNT(cnt0), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .Q(q[0]));
  dh_cntbit bit1 (.CNT(q[0]), .SI(q[0]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[1]));
  dh_cntbit bit2 (.CNT(q[1]), .SI(q[1]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[2]));
  dh_cntbit bit3 (.CNT(q[2]), .SI(q[2]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[3]));
  dh_cntbit bit4 (.CNT(q[3]), .SI(q[3]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[4]));
  dh_cntbit bit5 (.CNT(q[4]), .SI(q[4]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[5]));
  dh_cntbit bit6 (.CNT(q[5]), .SI(q[5]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[6]));
  dh_cntbit bit7 (.CNT(q[6]), .SI(q[6]), .SCK(SCK), .SHIFT(SHIFT), .Q(q[7]));

  assign SO = q[7];
endmodule
