# Sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rtl/kumiko_seq.v

# Read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/kumiko_seq.sv --top kumiko_seq
hierarchy -check -top kumiko_seq
yosys proc

# Keep one flop for every output, although HDR_N[3:1] and PRST_N, WLS_EN, ISO_N are equal
setattr -set keep 1 t:\$aldff t:\$adff t:\$dff

# Map to the kit cells
synth -top kumiko_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge

# Check and write
hierarchy -check -top kumiko_seq
check -assert
stat -liberty $liberty
file mkdir [file dirname $output]
write_verilog -noattr $output
