# Sign-off figures of the routed SAR, one openroad session for both corners. Every result
# line starts with "roamac_flow"; run.py reads them.
set results $::env(ROAMAC_RESULTS)
set out $::env(ROAMAC_OUT)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- LAYOUT AND LIBERTY
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- PARASITICS
# IHP's extraction rules are nominal only. The kit's max and min rule sets give 11% more
# and 12% less capacitance than its nominal set on this layout, so the nominal extraction's
# capacitance is scaled by 1.12 at the slow corner and 0.88 at the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef $out/nominal.spef
set spef [open $out/nominal.spef]
set text [read $spef]
close $spef
foreach {corner scale} {slow 1.12 fast 0.88} {
    set scaled [string map [list "*C_UNIT 1 PF" "*C_UNIT $scale PF"] $text]
    if {$scaled eq $text} { error "no *C_UNIT 1 PF line in $out/nominal.spef" }
    set spef [open $out/$corner.spef w]
    puts -nonewline $spef $scaled
    close $spef
    read_spef -corner $corner $out/$corner.spef
}

# ---- CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(ROAMAC_SDC)

# ---- SLACK
foreach corner {slow fast} {
    puts "roamac_flow setup $corner [sta::worst_slack -max -corner $corner]"
    puts "roamac_flow hold $corner [sta::worst_slack -min -corner $corner]"
}
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -fields {slew cap fanout} -digits 3 \
        > $out/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -fields {slew cap fanout} -digits 3 \
        > $out/hold_$corner.rpt
    report_checks -path_delay min_max -corner $corner -group_path_count 100 \
        -endpoint_path_count 1 -format end > $out/endpoints_$corner.rpt
}

# ---- UNCONSTRAINED PORTS AND ENDPOINTS
# Every input needs a max check and every output a max and a min one; check_setup covers
# the registers.
proc checked {args} { expr {[llength [find_timing_paths {*}$args]] > 0} }
foreach port [get_ports -quiet [all_inputs -no_clocks]] {
    if {![checked -from $port -path_delay max]} {
        puts "roamac_flow unconstrained input [get_full_name $port] max"
    }
}
foreach port [get_ports -quiet [all_outputs]] {
    foreach side {max min} {
        if {![checked -to $port -path_delay $side]} {
            puts "roamac_flow unconstrained output [get_full_name $port] $side"
        }
    }
}
sta::redirect_string_begin
check_setup -verbose
set text [sta::redirect_string_end]
puts "roamac_flow check_setup begin"
puts -nonewline $text
puts "roamac_flow check_setup end"

# ---- UNROUTED NETS
# Opens inside a routed net are found in the extraction (run.py).
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { puts "roamac_flow unrouted [$net getName]" }
}

# ---- ANTENNAS
puts "roamac_flow antenna [check_antennas -report_file $out/antenna.rpt]"

puts "roamac_flow end"
