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

# the routed design's area: its die and core boxes, and the placed cells by kind
set dbu [[$block getDb] getDbuPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "die box um: %.3f %.3f %.3f %.3f" \
  [expr {[$die xMin] / double($dbu)}] [expr {[$die yMin] / double($dbu)}] \
  [expr {[$die xMax] / double($dbu)}] [expr {[$die yMax] / double($dbu)}]]
puts [format "core box um: %.3f %.3f %.3f %.3f" \
  [expr {[$core xMin] / double($dbu)}] [expr {[$core yMin] / double($dbu)}] \
  [expr {[$core xMax] / double($dbu)}] [expr {[$core yMax] / double($dbu)}]]
set logic 0.0
set fill 0.0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {[$master getWidth] * double([$master getHeight]) / ($dbu * $dbu)}]
  if {[$master isFiller] || [string match "sg13g2_fill_*" [$master getName]]} {
    set fill [expr {$fill + $area}]
  } else {
    set logic [expr {$logic + $area}]
    incr count
  }
}
puts [format "cell area um2: %.3f in %d cells" $logic $count]
puts [format "fill area um2: %.3f" $fill]
