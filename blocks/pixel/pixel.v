// pixel: the read-out of one photon-counting pixel, power-gated by its own header.
// dh_hitlatch turns a rising HIT edge into one count pulse P: a kit delay gate
// feeds P back to CLR, so P falls a delay after it rose. A kit AND gate passes
// the pulse while SHUTTER is high (dh_shutter takes its place later). Eight
// dh_cntbit form a ripple down counter: bit 0 is clocked by the gated pulse and
// bit i by Q of bit i-1, each toggling on a rising edge. In read-out (SHIFT
// high) the same bits form a shift chain from SI through bit 0 to bit 7, whose
// Q is SO; the chain is read MSB first while SI fills it with zeros.
// dh_pswitch feeds the pixel's switched rail from VDDG and cuts it while SLEEP
// is high; SLEEP_O repeats SLEEP on VDDG for the next pixel's SLEEP.
// Structural, for the flow and for Icarus with the cells' Verilog models.
`timescale 1ns/1ps
module pixel (HIT, SHUTTER, SI, SCK, SHIFT, SLEEP, SLEEP_O, SO);
  input HIT, SHUTTER, SI, SCK, SHIFT, SLEEP;
  output SLEEP_O, SO;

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

  dh_pswitch header (.SLEEP(SLEEP), .SLEEP_O(SLEEP_O));

  assign SO = q[7];

`ifndef SYNTHESIS
  // While SLEEP is high (or unknown) the switched rail falls below where a bit
  // holds, and a bit comes back from a wake at random. Every stored bit is
  // unknown while SLEEP is not low, clocked or not, and stays unknown until it
  // is written after the wake, so only a zero-filling read-out after a wake
  // gives known words. The flow reads this file with SYNTHESIS defined.
  always @(SLEEP or hitlatch.state or bit0.state or bit1.state or bit2.state or bit3.state
           or bit4.state or bit5.state or bit6.state or bit7.state)
    if (SLEEP !== 1'b0) begin
      hitlatch.state = 1'bx;
      bit0.state = 1'bx;
      bit1.state = 1'bx;
      bit2.state = 1'bx;
      bit3.state = 1'bx;
      bit4.state = 1'bx;
      bit5.state = 1'bx;
      bit6.state = 1'bx;
      bit7.state = 1'bx;
    end

  // P comes up at random after a wake or a power-up, and a P that comes up high
  // clears itself through the delay gate. At the slow corner the rail wakes in
  // about 1.4 ns and the loop clears P within about 2 ns more, so a hit latch that
  // has been unknown for 10 ns with SLEEP low is cleared. The delay is inertial:
  // a sleep within those 10 ns starts them again.
  wire #10 loop_settled = SLEEP === 1'b0 && hitlatch.state === 1'bx;

  always @(posedge loop_settled)
    hitlatch.state = 1'b0;
`endif
endmodule
