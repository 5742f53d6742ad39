# one corner of the routed controller: CTRL_ODB, CTRL_SPEF, CTRL_LIBERTY, CTRL_SDC
proc fail {message} {
  puts stderr "sta: $message"
  exit 1
}

foreach name {CTRL_ODB CTRL_SPEF CTRL_LIBERTY CTRL_SDC} {
  if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
    fail "$name names no file"
  }
}

if {[catch {
  read_db $::env(CTRL_ODB)
  read_liberty $::env(CTRL_LIBERTY)
  read_spef $::env(CTRL_SPEF)
  set ::clock_tree_built 1
  read_sdc $::env(CTRL_SDC)
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
} message]} {
  fail $message
}

# unclocked registers, unconstrained endpoints or loops would hide paths
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts stderr $problems
  fail "check_setup is not clean"
}

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "no $side path was timed"
  }
  puts [format "%s = %.4f" $name $slack]
}

report_checks -path_delay min_max -group_path_count 3 -digits 3
