# nicaf_ctrl onto the SG13G2 standard cells

set liberty $::env(LIBERTY)
set source $::env(SOURCE)
set build $::env(BUILD)

yosys read_liberty -lib $liberty
yosys read_slang $source --top nicaf_ctrl
yosys hierarchy -check -top nicaf_ctrl

yosys synth -flatten -top nicaf_ctrl
yosys abc -liberty $liberty
yosys opt_clean

# Synthesis leaves band_en as a bare wire from band, so a buffer is put in to
# give it a real driver for the switch gates.
yosys insbuf -buf sg13g2_buf_2 A X

yosys check -assert
yosys tee -o $build/nicaf_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr $build/nicaf_ctrl.v
yosys write_json $build/nicaf_ctrl.json
