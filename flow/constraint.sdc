# CLOCKS
create_clock -name hclk -period 10000 [get_ports hclk]
create_clock -name wclk -period 640 [get_ports wclk]

# The core clock is generated on the gate that drives net cclk, never on the divider register's own
# output, because the tree builder crashes on a generated clock at a register pin.
create_generated_clock -name cclk -source [get_ports wclk] -divide_by 2 \
  [get_pins -of_objects [get_nets cclk] -filter "direction == output"]

# The host and the lane clocks are unrelated. Every crossing goes through a synchroniser.
set_clock_groups -asynchronous -group {hclk} -group {wclk cclk}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# HOST PORTS
set host_inputs [get_ports {hrst_n bus_valid bus_write bus_addr[*] bus_wdata[*] cmpout}]
set host_outputs [get_ports {bus_rdata[*] half idle post[*] calmask[*] offset[*] tap[*] cmptrim[*] cmpclk cmpswap[*]}]

# cmpout is asynchronous and goes straight into a two-register synchroniser on hclk. Its hclk
# budget only bounds the wire to the first stage.
set_input_delay 2000 -clock hclk $host_inputs
set_output_delay 2000 -clock hclk $host_outputs

# WORD PORT
# The lane's launch flip-flops get 60 ps of setup and 40 ps of hold (the slow Liberty of DFFHQNx1
# asks under 35 ps and 40 ps), plus 20 ps of skew either way between them and the wclk port here,
# so d may change only from 60 ps to 560 ps after a rising wclk edge at the port.
set_output_delay 80 -max -clock wclk [get_ports {d[*]}]
set_output_delay -60 -min -clock wclk [get_ports {d[*]}]

# LOADS
set_load 2 [all_outputs]
