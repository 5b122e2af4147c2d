source $::env(SCRIPTS_DIR)/load.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(CTRL_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc worst_slack_of { delay corner args } {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -scenes $corner {*}$args] {
    set slack [get_property $path slack]
    if { $worst == "" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst == "" } {
    return "none"
  }
  return $worst
}

set out [open $::env(REPORTS_DIR)/strumdac_figures.txt w]
puts $out "# written by flow/report.tcl"

# corners and kit cells
foreach corner $::env(CORNERS) {
  set key "[string toupper $corner]_LIB_FILES"
  puts $out "library $corner [file rootname [file tail [lindex $::env($key) 0]]]"
}
foreach inst [get_cells {load_gate select_drive* mode_drive mode_b_drive power_drive power_b_drive trim_drive* root_*}] {
  puts $out "cell [get_full_name $inst] [get_property $inst ref_name]"
}
puts $out "period [get_property [get_clocks clk] period]"
puts $out "antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/7_antennas.log]"

# slack under the flow's constraints
foreach corner $::env(CORNERS) {
  puts $out "slack $corner setup [worst_slack_of max $corner]"
  puts $out "slack $corner hold [worst_slack_of min $corner]"
}

# With zero external delays, an input's setup slack is the period less its setup
# requirement, its hold slack is minus its hold requirement, and an output's slacks
# give its clock-to-output delay.
set_input_delay 0 -clock clk [get_ports {code[*] fast en trim[*] load}]
set_output_delay 0 -clock clk [get_ports {s[*] s_b[*] mode mode_b on on_b tr[*] tr_b[*] trf[*] trf_b[*] root_p root_p_b}]
foreach corner $::env(CORNERS) {
  foreach {group pattern} {code code[*] fast fast en en trim trim[*] load load} {
    set ports [get_ports $pattern]
    puts $out "input $corner $group [worst_slack_of max $corner -from $ports]\
      [worst_slack_of min $corner -from $ports]"
  }
  foreach {group pattern} {s s[*] s_b s_b[*] mode mode mode_b mode_b on on on_b on_b tr tr[*] tr_b tr_b[*] trf trf[*] trf_b trf_b[*] root_p root_p root_p_b root_p_b} {
    set ports [get_ports $pattern]
    puts $out "output $corner $group [worst_slack_of max $corner -to $ports]\
      [worst_slack_of min $corner -to $ports]"
  }
}

puts $out "end"
close $out
