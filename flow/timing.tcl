# Routed trim_sar timing
read_db $::env(FLOW_RESULTS)/6_final.odb

# Load both stdcell corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)

# Apply the constraints and the extracted wires
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5% again, so that the figures never rest on the flow's copy of the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst slack of each check and corner, over every path group
foreach corner {slow fast} {
    foreach {check limit} {setup max hold min} {
        set worst ""
        foreach path [find_timing_paths -path_delay $limit -corner $corner -group_path_count 1] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq ""} {
            puts "timing $check $corner none"
        } else {
            puts [format "timing %s %s %.4f" $check $corner $worst]
        }
    }
}

# List unclocked registers, unconstrained endpoints and loops
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
puts "timing end"
