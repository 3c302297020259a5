# pixel_kit: synthesis onto the kit's standard cells, run as yosys -c blocks/pixel_kit/synth.tcl -- OUT
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }
set block [file dirname [info script]]
set out [expr {[llength $::argv] ? [lindex $::argv 0] : "build/pixel_kit"}]

# read, elaborate and flatten with plain names for SPICE
read_liberty -lib $liberty
read_verilog $block/pixel_kit.v
hierarchy -check -top pixel_kit
yosys proc
flatten -separator _
synth -top pixel_kit

# map onto the kit
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# check and write
check -assert -mapped
file mkdir $out
write_verilog -noattr -noexpr -nohex -nodec $out/pixel_kit.v
tee -o $out/stat.txt stat -liberty $liberty
