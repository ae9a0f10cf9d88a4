# sequencer to sg13g2_stdcell at the typical library, run from the project root by make
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/sequencer.sv
hierarchy -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# every output its own driver, since SPICE can't alias two ports
insbuf -buf sg13g2_buf_1 A X

stat -liberty $lib
write_json build/sequencer.json
write_verilog -noattr build/sequencer.v
