# Sequencer timing constraints at 100 MHz
create_clock -name clk -period 10.0 [get_ports CLK]

# 5 percent on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Address and mode bits come from the macro's driver registers on the same
# edge. 2 ns is that driver's clock-to-Q and its wire to the macro. The least
# is taken as 0 because such a driver can change right after the edge.
set_input_delay -clock clk -max 2.0 [get_ports {A[*] WE D TM}]
set_input_delay -clock clk -min 0.0 [get_ports {A[*] WE D TM}]

# OUT and OUTB change once the sense latch resolves. A test firing near the trip
# point can resolve as late as the falling clock, which ends SAE, so 5 ns.
# Neither can move before SAE rises or falls, three delay cells after the
# edge at the least, which is more than 0.6 ns at the fast Liberty corner. With
# Q now two gates from OUT, a least of 0 made the flow's hold repair ask for
# buffers on the decision's path.
set_input_delay -clock clk -max 5.0 [get_ports {OUT OUTB}]
set_input_delay -clock clk -min 0.6 [get_ports {OUT OUTB}]

# Every control must be settled before the next rising edge starts the next
# access, and none of them may change before the edge that starts its own.
set_output_delay -clock clk -max 0.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The output latch is two cross-coupled NOR gates, a loop that the timer must
# cut. OpenSTA cuts it at set_gate B to Y whichever arc is disabled here, so we
# name that arc. Q has its own NOR of OUTB and data_n, so OUTB reaches Q
# through q_driver alone and OUT through clear_gate and q_driver.
set_disable_timing [get_pins set_gate/B]

# The ready latch and the two latches that hold OUT and OUTB for it are loops
# of two gates as well. Each is cut at its feedback input, so the timed paths
# run from the set and clear terms to RDY.
set_disable_timing [get_pins ready_set_gate/B]
set_disable_timing [get_pins out_seen_n_gate/A]
set_disable_timing [get_pins outb_seen_n_gate/A]

# done falls when the set terms end, which leaves a set latch as it is. Only
# the reset window lowers RDY, so no path through that fall is timed. Without
# the exception the falling clock's run down the chain to tap_f would reach RDY
# through more gates than it reaches WLE.
set_false_path -fall_through [get_pins done_gate/Y]
