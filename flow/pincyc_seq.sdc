# ----------------------------------------------------------------
# pincyc_seq.sdc : CLK, its four phases and port budgets
# ----------------------------------------------------------------
set period [expr {2500.0 / 3.0}]

# ---------------- clocks ----------------
# The phases start 5 ns after a CLK edge and end 5 ns (P1, P2) or 10 ns (P1E, P2E) before the
# next one. Declaring them as clocks gives every phase-select gate its clock-gating check.
create_clock -name CLK -period $period [get_ports clk]
create_generated_clock -name P1  -source [get_ports clk] -edges {1 2 3} -edge_shift {5 -5 5}  [get_ports p1]
create_generated_clock -name P1E -source [get_ports clk] -edges {1 2 3} -edge_shift {5 -10 5} [get_ports p1e]
create_generated_clock -name P2  -source [get_ports clk] -edges {2 3 4} -edge_shift {5 -5 5}  [get_ports p2]
create_generated_clock -name P2E -source [get_ports clk] -edges {2 3 4} -edge_shift {5 -10 5} [get_ports p2e]
set_clock_gating_check -setup 0.5 -hold 0.1

# ---------------- inputs ----------------
# rst_n is asynchronous. Its release reaches the count through a two-register synchroniser, and
# every other register loads its own reset value while the count is held, so it is not timed.
set_false_path -from [get_ports rst_n]

# dac_ctrl loads the decisions at the fall of CLK
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports {decp decm}]
set_input_delay -clock CLK -clock_fall -min 0.5 [get_ports {decp decm}]
set_input_delay -clock CLK -max [expr {0.2 * $period}] [get_ports {trim1* trim2* tmode*}]
set_input_delay -clock CLK -min 0.5                    [get_ports {trim1* trim2* tmode*}]

# ---------------- outputs ----------------
# the tester reads dout at the rise of CLK, and dac_ctrl's multiplexer feeds its register at the fall
set_output_delay -clock CLK -max [expr {0.2 * $period}] [get_ports {dout* drdy}]
set_output_delay -clock CLK -min 0.0                    [get_ports {dout* drdy}]
set_output_delay -clock CLK -clock_fall -max 20.0 [get_ports {FORCE_EN FORCE1 FORCE0}]
set_output_delay -clock CLK -clock_fall -min 0.0  [get_ports {FORCE_EN FORCE1 FORCE0}]
set_load 0.01 [all_outputs]

# ---------------- derate ----------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
