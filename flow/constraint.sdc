# ============================================================================
# constraint.sdc: serial interface of the trim register
# ============================================================================
# The register is loaded at production test and then held, so a 20 ns
# serial clock (50 MHz) is ample.
current_design trim_register

set clock_period 20.0
set io_fraction  0.2

create_clock -name sclk -period $clock_period [get_ports sclk]

set_input_delay  [expr {$clock_period * $io_fraction}] -clock sclk [get_ports {sdata load rst_n}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock sclk [all_outputs]
