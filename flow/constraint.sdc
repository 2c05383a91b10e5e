# calctl: timing constraints
current_design calctl

# clock
# 1 MHz from the chip. The comparator takes CLK from the same pin, so CMP and EN count from the
# clock at the pin, not from the controller's tree.
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates: 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLK and RST_N edges
# Edges from the chip's 1.8 V logic, inside the library's 1.5 ns max_transition (the benches'
# 5 ns edges lie outside the cells' tables).
set_input_transition 1.0 [get_ports {clk rst_n}]

# CMP from the StrongARM latch
# It changes only after CLK falls: decision 3.4 to 4.6 ns at ss_cold, 1.9 to 2.8 ns at ff_hot
# (blk_comparator). Max 10 ns, min 1.5 ns after the fall; its output inverter's edge is
# 0.26 ns (10-90 %, ss_cold), allowed 0.5 ns.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.5 [get_ports cmp]
set_input_transition 0.5 [get_ports cmp]

# RST_N: asynchronous
# The two synchronising flops take its release at any time, so it has no removal check; its
# path to them is held within 10 ns (1 % of the period).
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]

# loads
# Each output drives one level shifter: 8.3 to 10.3 fF of gate (blk_lvlshift, every corner),
# plus 5 fF of wire. DONE leaves the IP for the chip's logic: 50 fF allowed.
set_load 0.015 [get_ports {t[*] th cal en}]
set_load 0.050 [get_ports done]

# T, TH, CAL, DONE
# The trim DAC and the loop settle for the rest of the trial (1.5 us): the logic has its first
# 50 ns. A register of the chip may read DONE on CLK's rise, so no output moves before the edge.
set_output_delay -clock clk -max 950 [get_ports {t[*] th cal done}]
set_output_delay -clock clk -min 0 [get_ports {t[*] th cal done}]

# EN into the comparator
# phi = EN and not CLK, each through its own level shifter. EN must trail CLK's rise at the pins
# by 0.66 ns (ss_cold; 0.52 ns at ff_hot, blk_lvlshift), or phi pulses and the latch decides
# early: 1 ns required. EN's fall must settle 0.73 ns before CLK's fall: 2 ns allowed.
set_output_delay -clock clk -min -1.0 [get_ports en]
set_output_delay -clock clk -clock_fall -max 2.0 -add_delay [get_ports en]
