# Sawrex logic constraints
source /opt/signoff/sdc.tcl

# Clocks
# CLK250 comes from the CMOS divider chain, and the 125 MHz domain is its half, made by
# widen's register and driven through widener.clock_driver.
create_clock -name CLK250 -period 4.0 [get_ports CLK250]
create_generated_clock -name CLK125 -source [get_ports CLK250] -divide_by 2 \
  [get_pins widener.clock_driver/X]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drivers, loads and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set demux_inputs [get_ports {DATA[*] VOTE[*]}]
set register_inputs [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WRITE}]
set register_outputs [get_ports {REG_RDATA[*] REG_ERROR}]
set slice_outputs [get_ports {ROT[*] TRIM0[*] TRIM1[*] TRIM2[*] TRIM3[*] BOOST[*] MUTE STATE[*] STATUS[*]}]

# DATA and VOTE after CLK250
# From the demux bench on the schematic (signoff sim signoff/sawrex.toml demux, run of
# 2026-12-21): DATA follows CLK250 by 450.7 to 523.9 ps at ss and 217.9 to 249.6 ps at ff.
# Setup takes the latest at ss, hold the earliest at ff. Both leave the slice together, so
# they count from CLK250 at its port and the logic's own clock tree stands against them on
# the hold side.
set data_after_clock_max 0.5239
set data_after_clock_min 0.2179
set_input_delay -clock CLK250 -max $data_after_clock_max $demux_inputs
set_input_delay -clock CLK250 -min $data_after_clock_min $demux_inputs

# Words into the 125 MHz domain
# widen loads data_word and vote_word only on the CLK250 edges where CLK125 falls, so the
# next word after the one that a CLK125 edge takes leaves 4 ns after that edge, not with
# it. The hold check is moved one CLK250 cycle on to that launch. Setup keeps its default
# of 4 ns from the falling CLK125 edge.
set_multicycle_path -hold 1 -start -from [get_cells {widener.data_word* widener.vote_word*}] \
  -to [get_clocks CLK125]

# Register port budgets
# The host runs on the forwarded CLK125. It is given 3.0 ns of the 8 ns period for its
# write strobe, address and data, and keeps them at least 0.3 ns past the edge. Reads are
# taken by the host within 3.0 ns of its own edge and held for 0 ns.
set outside [at_mean_arrival CLK125]
set_input_delay {*}$outside -max 3.0 $register_inputs
set_input_delay {*}$outside -min 0.3 $register_inputs
set_output_delay {*}$outside -max 3.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# Slice control and status outputs
# ROT moves the rotator at most once a 125 MHz cycle and must settle within half of it,
# TRIM, BOOST and MUTE are static to the analog slice, and STATE and STATUS are read
# through the pins at leisure; all of them get 4.0 ns and no hold time.
set_output_delay {*}$outside -max 4.0 $slice_outputs
set_output_delay {*}$outside -min 0.0 $slice_outputs

# CLK125 at its pin
# The pin's own buffer copies the divider for the host, which times the register ports
# against it, so the pin carries no delay of its own.

# Reset
# RESET is asynchronous and is released through two-stage synchronizers in each domain,
# so only its recovery against a CLK250 period is bounded and its removal is not timed.
set_input_delay -clock CLK250 -max 1.0 [get_ports RESET]
set_input_delay -clock CLK250 -min 0.0 [get_ports RESET]
set_false_path -hold -from [get_ports RESET]
