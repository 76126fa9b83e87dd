# Port delays count from the registers' mean clock arrival, which is known only now, so the SDC is
# read again before the repair that the flow would otherwise run too early. SDC_FILE is unset here.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
