* Stand-in pixel for the read-out bench: SO follows SI and nothing counts, so 11 of the 12 words read wrong.
.subckt pixel HIT SHUTTER SI SCK SHIFT SO VDD VSS
bso SO VSS v=v(SI, VSS)
.ends pixel
