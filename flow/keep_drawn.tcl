# Keep the phase logic as synthesised: every cell but the registers and their
# tie cells, and every net that such a cell drives. The phase windows are the
# delays of the drawn delay cells and the gates that combine the taps, so a
# resized or removed cell or a buffer on a tap moves a window. Inverters on the
# taps sit in the clock network, and a kept one is not cloned by the clock tree
# step. The two buffered clocks stay free, so that their fanout can be repaired, and so do the
# cells on CLK itself.
# The supplies are connected first, because global_connect skips a kept cell.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set kept_cells 0
set kept_nets 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match sg13g2_dfrbpq_* $master] || [string match sg13g2_tie* $master] } {
    continue
  }
  # The reset window takes CLK itself as well as clock_buffer, so the clock tree step buffers
  # CLK and must be free to move the inputs of both cells on it.
  set on_clock 0
  foreach term [$inst getITerms] {
    set net [$term getNet]
    if { $net != "NULL" && [$net getName] == "CLK" } {
      set on_clock 1
    }
  }
  if { $on_clock } {
    continue
  }
  $inst setDoNotTouch 1
  incr kept_cells
  foreach term [$inst getITerms] {
    set net [$term getNet]
    if { $net != "NULL" && [$term isOutputSignal] && ![$net isSpecial]
      && [lsearch -exact {clock_buffer register_clock_buffer} [$inst getName]] < 0 } {
      $net setDoNotTouch 1
      incr kept_nets
    }
  }
}
puts "keep_drawn: $kept_cells cells and $kept_nets nets kept"
