# ----------------------------------------------------------------------------
# report.tcl : worst slack of the routed logic at one corner
# ----------------------------------------------------------------------------
# One corner is loaded at a time, so a generated or forwarded clock never
# mixes the latencies of two corners.
set corner   $::env(NAIRN_CORNER)
set platform $::env(NAIRN_PLATFORM)
set results  $::env(NAIRN_RESULTS)
set process  [dict get {slow SS fast FF} $corner]
set flavour  $::env(NAIRN_VT)

# libraries of the corner
foreach {group stamp} {AO 211120 INVBUF 220122 OA 211120 SIMPLE 211120} {
  read_liberty $platform/lib/NLDM/asap7sc7p5t_${group}_${flavour}_${process}_nldm_${stamp}.lib.gz
}
read_liberty $platform/lib/NLDM/asap7sc7p5t_SEQ_${flavour}_${process}_nldm_220123.lib

# The whole flow leaves its extracted parasitics. After global routing
# alone they are estimated from the routing guides with the platform's
# layer resistance and capacitance.
if {$::env(NAIRN_STAGE) eq "final"} {
  read_db   $results/6_final.odb
  read_sdc  $results/6_final.sdc
  read_spef $results/6_final.spef
} else {
  read_db  $results/5_1_grt.odb
  read_sdc $results/5_1_grt.sdc
  source $platform/setRC.tcl
  estimate_parasitics -global_routing
}
set_propagated_clock [all_clocks]

# worst slack over every path group, ps
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
foreach {kind name} {max setup min hold} {
  set worst ""
  foreach path [find_timing_paths -path_delay $kind -group_path_count 1] {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  puts "nairn $name slack [expr {$worst eq "" ? "INF" : [format %.2f $worst]}]"
}

# arrival of every DAC code port, latest and earliest: both tap trees and
# the mux select of line R, line S and VREF, and trim (41 ports, one
# path each, within the 100 a group may list)
set code_ports [get_ports {code_r* code_s* vref_code* trim*}]
puts "nairn code arrivals max"
report_checks -path_delay max -to $code_ports -format end -group_path_count 100 -endpoint_path_count 1
puts "nairn code arrivals min"
report_checks -path_delay min -to $code_ports -format end -group_path_count 100 -endpoint_path_count 1
puts "nairn code arrivals end"
