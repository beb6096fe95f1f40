# Worst setup and hold slack of the routed design at one Liberty corner

set corner $::env(ZH_CORNER)
set lib_files $::env([string toupper $corner]_LIB_FILES)

read_db $::env(ZH_ODB)
define_corners $corner
foreach lib $lib_files {
    read_liberty -corner $corner $lib
}

set ::clock_tree_built 1
source $::env(ZH_SDC_FILE)
read_spef $::env(ZH_SPEF)

puts [format "corner %s setup %.4f hold %.4f endpoints %d" $corner \
    [sta::worst_slack -max] [sta::worst_slack -min] [llength [all_registers -edge_triggered]]]
