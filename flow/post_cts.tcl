# Timing repair after clock tree synthesis

# Restore the constraints
# SDC_FILE is no longer set in this stage, so the path comes from SEQUENCER_SDC.
read_sdc $::env(SEQUENCER_SDC)

# Repair and legalize
repair_timing_helper
detailed_placement
