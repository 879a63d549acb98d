# Every placed cell with its master and the net on each pin (RESULTS, ODB, CELLS)
read_db $::env(RESULTS)/$::env(ODB)
set out [open $::env(CELLS) w]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE" } {
    continue
  }
  set pins {}
  foreach term [$inst getITerms] {
    set net [$term getNet]
    lappend pins "[[$term getMTerm] getName]=[expr { $net == "NULL" ? "-" : [$net getName] }]"
  }
  puts $out "[$inst getName] [$master getName] [join [lsort $pins] " "]"
}
close $out
