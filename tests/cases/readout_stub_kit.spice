* Stand-in pixel_kit for the read-out bench: SO follows SI and nothing counts, so 13 of the 14 judged words read wrong.
.subckt pixel_kit HIT SHUTTER SI SCK SHIFT SO VDD VSS
bso SO VSS v=v(SI, VSS)
.ends pixel_kit
