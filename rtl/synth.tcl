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

# band_en and bank_a_en drive about 0.5 and 0.65 pF of switch gates in the
# filter, past the 0.3 pF that the X1 gates are characterised for. iopadmap is
# used here only to put a buf_4 between the logic and each of the two ports.
yosys iopadmap -bits -outpad sg13g2_buf_4 A:X w:band_en w:bank_a_en

# An output that is only a wire from an input or from another output has no
# cell driving it, which the SPICE netlist does not allow, so it gets a buffer.
# None of the present outputs is such a wire.
yosys insbuf -buf sg13g2_buf_2 A X

yosys check -assert
yosys tee -o $build/nicaf_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr $build/nicaf_ctrl.v
yosys write_json $build/nicaf_ctrl.json
