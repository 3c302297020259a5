// Powers the pixel up asleep or awake, wakes it, fills it with zeros, counts hits with none while SHUTTER is low, and prints the words.
`timescale 1ns/1ps
module pixel_wake_tb;
  parameter START_ASLEEP = 1;
  parameter FIRST_HITS = 13;
  parameter SECOND_HITS = 7;

  reg HIT = 0, SHUTTER = 0, SI = 0, SCK = 0, SHIFT = 0, SLEEP = START_ASLEEP;
  wire SLEEP_O, SO;
  reg [7:0] word;
  integer i, k;

  pixel dut (.HIT(HIT), .SHUTTER(SHUTTER), .SI(SI), .SCK(SCK), .SHIFT(SHIFT), .SLEEP(SLEEP),
             .SLEEP_O(SLEEP_O), .SO(SO));

  // eight SCK pulses at 50 MHz with SI low, SO sampled MSB first before each rise
  task read_out(input [8*8-1:0] name);
    begin
      SHIFT = 1;
      SI = 0;
      for (i = 7; i >= 0; i = i - 1) begin
        #9 word[i] = SO;
        #1 SCK = 1;
        #10 SCK = 0;
      end
      #10 SHIFT = 0;
      $display("word %0s %b", name, word);
    end
  endtask

  // 2 ns HIT pulses 12 ns apart, the last three 6 ns apart
  task count(input integer hits);
    begin
      #10 SHUTTER = 1;
      #10;
      for (k = 0; k < hits; k = k + 1) begin
        if (k > 0) #(k >= hits - 2 ? 4 : 10);
        HIT = 1;
        #2 HIT = 0;
      end
      #20 SHUTTER = 0;
      #20;
    end
  endtask

  // the hit latch is read just before and just after 10 ns, the model's loop clearing time
  task wake;
    begin
      SLEEP = 0;
      #9.9 $display("latch before %b", dut.hitlatch.state);
      #0.2 $display("latch after %b", dut.hitlatch.state);
      #90;
    end
  endtask

  initial begin
    #100;
    if (START_ASLEEP) wake;
    read_out("wake");
    count(FIRST_HITS);
    read_out("first");

    SLEEP = 1;
    #100 wake;
    read_out("wake");
    count(SECOND_HITS);
    read_out("second");

    // a sleep inside the clearing time starts it again
    SLEEP = 1;
    #100 SLEEP = 0;
    #5 SLEEP = 1;
    #1 wake;
    $display("tb done");
    $finish;
  end
endmodule
