# OpenROAD: extract one corner's parasitics from a routed design.
#   env HAP_ODB (routed database), HAP_RCX_RULES (kit OpenRCX rules), HAP_SPEF (out)
# The rules file is the corner's `rc` in spec.tcl (the caller picks it: block/run.tcl, hapflow::rcx);
# the log line it prints is what tests/92_spec reads back.
puts "hap rcx: rules $::env(HAP_RCX_RULES) spef $::env(HAP_SPEF)"
read_db $::env(HAP_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HAP_RCX_RULES)
write_spef $::env(HAP_SPEF)
