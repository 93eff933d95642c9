set out $::env(NR_OUT)
set corner $::env(NR_CORNER)

read_liberty $::env(NR_LIB)
read_db $::env(NR_RESULTS)/6_final.odb
read_sdc $::env(NR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(NR_RESULTS)/6_final.spef

check_setup -verbose > $out/constraints_$corner.rpt
report_parasitic_annotation >> $out/constraints_$corner.rpt
report_checks -path_delay max -digits 3 > $out/setup_$corner.rpt
report_checks -path_delay min -digits 3 > $out/hold_$corner.rpt
