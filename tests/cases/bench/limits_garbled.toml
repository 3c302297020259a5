# a limits file whose corner has a vdd without a value
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd =
temp = 25
