# ---- ONE CORNER ----
read_liberty $::env(TRIM_LIB)
read_db $::env(TRIM_ODB)
read_spef $::env(TRIM_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
# set_load in the SDC is timed wrongly until the parasitics are read again (signoff help timing).
read_spef $::env(TRIM_SPEF)
# A port without a delay or an unclocked register would leave its paths out of the slack.
if {![check_setup -verbose]} { error "the SDC leaves paths unconstrained" }

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- FIGURES ----
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $side]
    if {$slack > 1e29} { error "no constrained $side path" }
    puts [format "%s = %.4f" $name [sta::time_sta_ui $slack]]
}

# Unrouted: a signal net with two or more pins and no wire, as ODB's designIsRouted counts.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
