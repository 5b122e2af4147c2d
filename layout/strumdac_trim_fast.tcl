# the row starts further in than the low-power block's, so that its risers pass clear of the
# array's at rb0 and rt36
set cell strumdac_trim_fast
set row_start 9.95
source layout/strumdac_trim.tcl
