# input and output delays count from the mean arrival of the built tree, so the sdc is read again
set ::clock_tree_built 1
source $::env(SEARCH_SDC)

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
