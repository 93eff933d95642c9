# magic -dnull -noconsole -rcfile KIT.magicrc scripts/magic_ext.tcl, in the .ext's folder, with
# NR_GDS and NR_CELL set: the flat layout's .ext, read only for its rppd device lines
crashbackups stop
drc off
if {[catch {
    gds read $env(NR_GDS)
    if {[cellname list exists $env(NR_CELL)] eq 0} { error "cell $env(NR_CELL) not read" }
    load $env(NR_CELL)
    select top cell
    expand
    extract do local
    extract no capacitance
    extract no resistance
    extract all
} problem]} {
    puts "magic_ext: $problem"
    quit -noprompt
}
puts "magic_ext: done"
quit -noprompt
