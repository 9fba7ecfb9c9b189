# nicaf_ctrl timing against a virtual clock

current_design nicaf_ctrl

# The decoder has no clock of its own. The code and band pins are set by
# CMOS drivers of about 1 kOhm and change only when the trim code is
# rewritten, so a virtual clock of 20 ns is generous for them.
set clk_period 20.0
create_clock -name code_clock -period $clk_period

# port budgets, a fifth of the period each side
set budget [expr {0.2 * $clk_period}]
set_input_delay -clock code_clock -max $budget [all_inputs]
set_input_delay -clock code_clock -min 0.0 [all_inputs]
set_output_delay -clock code_clock -max $budget [all_outputs]
set_output_delay -clock code_clock -min 0.0 [all_outputs]

# 1 kOhm pin drivers and 10 fF tap switch gates, in the Liberty units
set_drive 1.0 [all_inputs]
set_load 0.010 [all_outputs]

# The range outputs drive the capacitor bank switches, 290 um of NMOS gate on
# band_en and 408 um on bank_a_en. At about 1.3 fF per um (tt, channel at 0 V)
# and with 0.1 pF for the bus, that is 0.5 pF and 0.65 pF.
set_load 0.50 [get_ports band_en]
set_load 0.65 [get_ports bank_a_en]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
