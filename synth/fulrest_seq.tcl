# Fulrest sequencer synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/seq

# Read the cells as black boxes, then the RTL
puts "fulrest_seq: reading rtl/fulrest_seq.sv"
yosys read_liberty -lib $liberty
yosys read_slang rtl/fulrest_seq.sv --top fulrest_seq
yosys hierarchy -check -top fulrest_seq

# Map onto the standard cells
# Keep every flop on sg13g2_dfrbp_1, so the ones that reset high use Q_N.
puts "fulrest_seq: mapping onto sg13g2_stdcell"
yosys synth -top fulrest_seq -flatten
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbpq_* -dont_use sg13g2_dfrbp_2
yosys abc -liberty $liberty
yosys opt_clean

# Tie constants and buffer PD_N
# PD_N is a plain copy of EN, which would leave two ports on one net.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_2 A X
yosys opt_clean -purge

# Check and report
yosys check -assert
yosys tee -q -o $build/fulrest_seq.stat stat -liberty $liberty

# Write the netlists
puts "fulrest_seq: writing $build/fulrest_seq.json"
yosys write_json $build/fulrest_seq.json
yosys write_verilog -noattr $build/fulrest_seq.v
