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

# phase_gen drives each phase with an inv_4
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports {p1 p1e p2 p2e}]

# ---------------- inputs ----------------
# rst_n is asynchronous. Its release reaches the count through a two-register synchroniser, and
# every other register loads its own reset value while the count is held, so it is not timed.
set_false_path -from [get_ports rst_n]

# The comparators resolve 40 ns after the latest strobe (355 ns) and hold until the next one.
set_input_delay -clock CLK -max 400.0 [get_ports {up dn}]
set_input_delay -clock CLK -min 150.0 [get_ports {up dn}]
set_input_delay -clock CLK -max [expr {0.2 * $period}] [get_ports {trim1* trim2* tmode*}]
set_input_delay -clock CLK -min 0.5                    [get_ports {trim1* trim2* tmode*}]

# ---------------- outputs ----------------
# the tester reads dout at the rise of CLK
set_output_delay -clock CLK -max [expr {0.2 * $period}] [get_ports {dout* drdy DECP DECM}]
set_output_delay -clock CLK -min 0.0                    [get_ports {dout* drdy DECP DECM}]
set_load 0.01 [all_outputs]

# ---------------- phase paths ----------------
# Each switch control follows its phase through its gate, an OR and the port buffer, with no
# clock tree. The window is wider than the 2 ns skew that the flow bench holds between the
# phases, so that the flow's repair never buffers a phase path to meet it.
set gated {SIN ORST MUXS DACP DACN DACZ}
foreach piece {0 1 2 3 4} {
    foreach switch {ACMI ASUM AOUT ADAC AHLD BCMI BSUM BOUT BHLD} {
        lappend gated $switch$piece
    }
}
set_max_delay 3.0 -from [get_ports {p1 p1e p2 p2e}] -to [get_ports $gated]
set_min_delay 0.0 -from [get_ports {p1 p1e p2 p2e}] -to [get_ports $gated]

# ---------------- derate ----------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
