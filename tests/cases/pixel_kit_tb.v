// Drives pixel and pixel_kit with one stimulus and prints the SO bits that each reads out.
`timescale 1ns/1ps
module pixel_kit_tb;
  reg HIT = 0, SHUTTER = 0, SI = 0, SCK = 0, SHIFT = 0, SLEEP = 0;
  wire so_pixel, so_kit, sleep_o;
  integer i;

  pixel pixel_dut (.HIT(HIT), .SHUTTER(SHUTTER), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .SLEEP(SLEEP),
                   .SLEEP_O(sleep_o), .SO(so_pixel));
  pixel_kit kit_dut (.HIT(HIT), .SHUTTER(SHUTTER), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .SO(so_kit));

  // SHIFT stays high, because it may fall only once every CNT is low
  task shift_in(input [7:0] pattern);
    begin
      #10 SHIFT = 1;
      for (i = 7; i >= 0; i = i - 1) begin
        SI = pattern[i];
        #10 SCK = 1;
        #10 SCK = 0;
      end
      SI = 0;
    end
  endtask

  task read_out(input integer phase);
    begin
      #10 SHIFT = 1;
      SI = 0;
      for (i = 7; i >= 0; i = i - 1) begin
        #5 $display("so %0d %0d %b %b", phase, i, so_pixel, so_kit);
        #5 SCK = 1;
        #10 SCK = 0;
      end
      #10 SHIFT = 0;
    end
  endtask

  task hit;
    begin
      #20 HIT = 1;
      #10 HIT = 0;
      #20;
    end
  endtask

  initial begin
    // pixel_kit's hit latch starts unknown, because its RTL does not model the delay
    // loop that clears a powered-up latch, as pixel.v does. Holding CLR high once clears it.
    force kit_dut.clr = 1'b1;
    #5 release kit_dut.clr;

    // a pattern through the shift chain
    shift_in(8'ha5);
    read_out(1);

    // Preset 0x80, because only bit 7 may be high when SHIFT falls. Five hits are
    // counted and one is blocked by the shutter.
    shift_in(8'h80);
    #10 SHIFT = 0;
    #10 SHUTTER = 1;
    hit;
    hit;
    hit;
    #10 SHUTTER = 0;
    hit;
    #10 SHUTTER = 1;
    hit;
    hit;
    #10 SHUTTER = 0;
    read_out(2);

    // two hits from zero
    #10 SHUTTER = 1;
    hit;
    hit;
    #10 SHUTTER = 0;
    read_out(3);

    #10 $display("tb done at %0t", $time);
    $finish;
  end
endmodule
