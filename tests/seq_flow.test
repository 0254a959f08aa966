package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow seq_flow.tcl]

# CASES
# seq_flow/sta_slow.txt and sta_fast.txt: OpenSTA at each corner, 4.7786 and 5.4975 ns of setup
# slack, 0.2985 and 0.1258 ns of hold slack. route.json and route.log: 3 routing DRC errors, and
# two antenna checks that find 5 then 2 nets (9 then 4 pins). final_report.json: 83 cells of
# 1168.47 um2 without the fillers (350 with them), on a 10032 um2 die.

proc text {name {map {}}} {
    string map $map [seqflow::read_text [file join $::here cases seq_flow $name]]
}

proc figures {{slow_map {}} {fast_map {}} {json_map {}} {log_map {}} {antenna_report ""}} {
    seqflow::figures [dict create slow [text sta_slow.txt $slow_map] fast [text sta_fast.txt $fast_map]] \
        [text route.json $json_map] [text route.log $log_map] $antenna_report [text final_report.json]
}

proc pick {figures names} {
    lmap name $names {dict get $figures $name}
}

# KNOWN ANSWERS
test slack-known {setup and hold slack of one corner} -body {
    set text [text sta_slow.txt]
    list [seqflow::worst_slack $text max] [seqflow::worst_slack $text min]
} -result {4.7786 0.2985}

test corners-known {setup is worst at slow, hold at fast} -body {
    pick [figures] {setup_slow_ns setup_fast_ns hold_slow_ns hold_fast_ns setup_slack_ns hold_slack_ns}
} -result {4.7786 5.4975 0.2985 0.1258 4.7786 0.1258}

test violations-known {3 DRC errors and the 2 nets of the last antenna check} -body {
    pick [figures] {drc_errors antenna_nets violations}
} -result {3 2 5}

test cells-known {standard cells without the fillers} -body {
    pick [figures] {cells area_um2 die_area_um2}
} -result {83 1168.47 10032}

test derate-known {the final SDC carries the 5% derate} -body {
    seqflow::check_derate [text final.sdc]
} -result {}

# ORDER
test worst-both-orders {the least slack, whichever corner holds it} -body {
    list [seqflow::worst {slow 0.3 fast 0.1}] [seqflow::worst {slow 0.1 fast 0.3}]
} -result {0.1 0.1}

test corners-swapped {setup now worst at fast, hold at slow} -body {
    pick [figures {{max 4.7786} {max 6.2} {min 0.2985} {min 0.05}} \
        {{max 5.4975} {max 1.25} {min 0.1258} {min 0.4}}] {setup_slack_ns hold_slack_ns}
} -result {1.25 0.05}

# SIGNS
test slack-negative {a negative slack stays negative and is the worst} -body {
    pick [figures {} {{max 5.4975} {max -0.0123}}] {setup_fast_ns setup_slack_ns}
} -result {-0.0123 -0.0123}

# MISSING AND GARBLED
test slack-missing {no hold line} -body {
    figures {} {{worst slack min 0.1258} {}}
} -returnCodes error -result {expected one 'worst slack min' line, found 0}

test slack-twice {two setup lines} -body {
    figures {{worst slack max 4.7786} "worst slack max 4.7786\nworst slack max 3.1"}
} -returnCodes error -result {expected one 'worst slack max' line, found 2}

test slack-garbled {a slack that is not a number} -body {
    figures {{max 4.7786} {max 4.7q86}}
} -returnCodes error -result {worst slack max reads '4.7q86'}

test slack-infinite {INF reads as a number to Tcl, not here} -body {
    figures {} {{min 0.1258} {min INF}}
} -returnCodes error -result {worst slack min reads 'INF'}

test slack-unconstrained {the slack of no constrained path} -body {
    figures {{max 4.7786} {max 1e+30}}
} -returnCodes error -result {worst slack max reads 1e+30 ns, so no path is timed}

test corner-missing {only the slow corner timed} -body {
    seqflow::figures [dict create slow [text sta_slow.txt]] [text route.json] [text route.log] "" \
        [text final_report.json]
} -returnCodes error -result {no STA run at the fast corner}

test spef-unmatched {drivers without parasitics} -body {
    figures {{Found 0 unannotated} {Found 3 unannotated}}
} -returnCodes error -result {3 unannotated drivers, the SPEF does not match the netlist}

test spef-unreported {no annotation report} -body {
    figures {} {{Found 0 partially unannotated drivers.} {}}
} -returnCodes error -result {no count of partially unannotated drivers}

test drc-missing {no DRC count in the routing metrics} -body {
    figures {} {} {{"detailedroute__route__drc_errors": 3,} {}}
} -returnCodes error -result {no detailedroute__route__drc_errors}

test drc-garbled {a DRC count that is not a number} -body {
    figures {} {} {{"detailedroute__route__drc_errors": 3,} {"detailedroute__route__drc_errors": "x",}}
} -returnCodes error -result {detailedroute__route__drc_errors reads '"x"'}

test drc-negative {a negative DRC count} -body {
    figures {} {} {{"detailedroute__route__drc_errors": 3,} {"detailedroute__route__drc_errors": -3,}}
} -returnCodes error -result {detailedroute__route__drc_errors reads -3}

test antenna-missing {no antenna count in the routing metrics} -body {
    figures {} {} {{"detailedroute__antenna__violating__nets"} {"detailedroute__antenna__nets"}}
} -returnCodes error -result {no detailedroute__antenna__violating__nets}

test antenna-unlogged {no antenna check in the routing log} -body {
    figures {} {} {} {{[INFO ANT-0002]} {[INFO ANT-0099]}}
} -returnCodes error -result {no antenna check in the routing log}

test antenna-disagree {the log and the metrics count different nets} -body {
    figures {} {} {} {{Found 2 net violations} {Found 1 net violations}}
} -returnCodes error -result {the routing log counts 1 antenna nets and its metrics 2}

test antenna-report {a report with content while both counts read 0} -body {
    figures {} {} {{"detailedroute__antenna__violating__nets": 2} {"detailedroute__antenna__violating__nets": 0}} \
        {{Found 2 net violations} {Found 0 net violations}} "_012_\n"
} -returnCodes error -result {the antenna report lists violations that the counts miss}

test cells-missing {no standard-cell count} -body {
    seqflow::json_count [text final_report.json {__count__stdcell __count__std}] \
        finish__design__instance__count__stdcell
} -returnCodes error -result {no finish__design__instance__count__stdcell}

test derate-missing {the final SDC without its late derate} -body {
    seqflow::check_derate [text final.sdc {{set_timing_derate -late 1.0500} {}}]
} -returnCodes error -result {no set_timing_derate -late in the final SDC}

test derate-weaker {a 3% early derate} -body {
    seqflow::check_derate [text final.sdc {{-early 0.9500} {-early 0.9700}}]
} -returnCodes error -result {set_timing_derate -early 0.9700 is weaker than the 5% derate}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
