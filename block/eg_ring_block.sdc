# ------------------------------------------------------------------------------
# eg_ring_block.sdc  constraints of the ring block
# ------------------------------------------------------------------------------

# clocks
create_clock -name sclk -period 100.0 [get_ports SCLK]
create_clock -name ref  -period 20.0  [get_ports REF]

# The ring runs at about 7 ns in standard mode at tt and 4 ns at
# ff_n40C_1v95. The faster figure is taken for the prescaler's first flop.
create_clock -name tap -period 4.0 [get_pins ring.tap4/Y]

set_clock_groups -asynchronous -group sclk -group ref -group tap

# the ring is a loop, broken at the enable stage's ring input
set_disable_timing [get_cells ring.stage0] -from A -to Y

# serial port
set_input_delay  10.0 -clock sclk [get_ports SDI]
set_output_delay 10.0 -clock sclk [get_ports SDO]

# CAP, RST_N and RO_EN are static while the clocks that read them run
set_false_path -from [get_ports {CAP RST_N RO_EN}]
