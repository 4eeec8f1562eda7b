# CLOCKS
create_clock -name hclk -period 10000 [get_ports hclk]
create_clock -name wclk -period 640 [get_ports wclk]

# As for lane_ctrl, the core clock is generated on the gate that drives net cclk, which both lanes share.
create_generated_clock -name cclk -source [get_ports wclk] -divide_by 2 \
  [get_pins -of_objects [get_nets cclk] -filter "direction == output"]

set_clock_groups -asynchronous -group {hclk} -group {wclk cclk}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# HOST PORTS
set host_inputs [get_ports {hrst_n bus_valid bus_write bus_addr[*] bus_wdata[*] cmpout0 cmpout1}]
set host_outputs [get_ports {bus_rdata[*] half idle0 idle1 post0[*] post1[*] calmask0[*] calmask1[*] offset0[*]
  offset1[*] tap0[*] tap1[*] cmptrim0[*] cmptrim1[*] cmpclk0 cmpclk1 cmpswap0[*] cmpswap1[*]}]

set_input_delay 2000 -clock hclk $host_inputs
set_output_delay 2000 -clock hclk $host_outputs

# WORD PORTS
# Each lane's launch flip-flops take the window of lane_ctrl's d.
set_output_delay 80 -max -clock wclk [get_ports {d0[*] d1[*]}]
set_output_delay -60 -min -clock wclk [get_ports {d0[*] d1[*]}]

# LOADS
set_load 2 [all_outputs]
