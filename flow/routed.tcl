# routed encoder at both corners in one session, with the flow's extraction and
# the constraints as committed
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# the kit's extraction rules hold one model, so both corners read the same parasitics
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
