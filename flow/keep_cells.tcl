foreach pattern {select_drive* mode_drive mode_b_drive power_drive power_b_drive trim_drive* root_*} {
  foreach inst [get_cells $pattern] {
    set_dont_touch $inst
  }
}
