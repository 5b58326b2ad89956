yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/decoder/tdc_decoder.v
if {[info exists ::env(DECODER_NETLIST)]} {
  set netlist $::env(DECODER_NETLIST)
}

# read
read_liberty -lib $liberty
read_slang rtl/tdc_decoder.sv
hierarchy -check -top tdc_decoder

# map
synth -top tdc_decoder -flatten
abc -liberty $liberty
opt_clean -purge

# ties and port buffers
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# every cell must be a kit cell
select -assert-none t:$*
check -assert
stat -liberty $liberty

file mkdir [file dirname $netlist]
write_verilog -noexpr -nohex -nodec $netlist
