read_db $::env(RESULTS_DIR)/6_final.odb

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
    puts "setup $corner [worst_slack -corner $corner -max]"
    puts "hold $corner [worst_slack -corner $corner -min]"
}
