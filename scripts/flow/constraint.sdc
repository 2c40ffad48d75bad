current_design ovars_logic

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
# OpenSTA takes one of -early and -late at a time.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RECOVERY AND REMOVAL
set sta_recovery_removal_checks_enabled 1

# PORT DRIVE AND LOAD
# The benches drive every input from 100 ohm with 0.5 ns edges, which is 0.3 ns between the
# Liberty's 20 % and 80 % points. The 100 ohm adds under 1 ps into a pin and is left out,
# because OpenSTA drops the input transition of a port that has set_drive.
set inputs [get_ports {clk rst_n d[*]}]
set outputs [get_ports {row[*] col[*]}]
set_input_transition 0.3 $inputs

# Each line drives one level shifter input. A scratch ngspice transient of its schematic (not
# kept) drew 29 fF (ss, 125 C) to 32 fF (ff, -40 C) of charge per volt of swing. The lv input
# inverter gives 7.5 fF of that and the 8 um hv pull-down XPD_B on the same input most of the
# rest. Wire to the shifters is not included.
set_load 0.032 $outputs

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# d changes 50 ns after the clock edge in the benches, and rst_n is given the same delay.
set_input_delay {*}$outside 50.0 [get_ports {rst_n d[*]}]

# The settling budget gives the logic 1.5 ns at 1.08 V from the clk pin to the one-hot lines.
# These delays count from the clock at the pin, not from the mean register arrival, so the
# tree's own latency stays inside the 1.5 ns.
set_output_delay -clock clk -max [expr {$clk_period - 1.5}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
