set out $::env(NR_OUT)

read_db $::env(NR_RESULTS)/6_final.odb
set block [ord::get_db_block]

# the router's own checker on the final layout, fill included
drt::check_drc -output_file $out/drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no markers category"
}
puts "drc markers: [$category getMarkerCount]"

check_antennas -report_file $out/antenna.rpt

set nets 0
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr nets
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net: [$net getName]"
  }
}
puts "unrouted nets: $unrouted of $nets"
