# Single devices a size, each an instance of its own with mismatch on. The
# cell sizes of config/devices.tcl take ten times the study count, because
# every predicted delay sigma inherits their sigma in full.
set study_instances 400
set cell_instances 4000

# Instances a session, within the 600 that a session may hold. A deck's
# parse time grows faster than its count, so sessions of 400 cost less a
# device than sessions of 600.
set session_instances 400

# Method B's partner devices are not in the device set, but an isolating
# sizing recovers the sigma of a partner's small size, so the bench reads
# those sizes too, at the study count.
set partners {
    pfet_g5v0d10v5 {type p rating 5.0 sizes {{0.42 0.5}}}
}

# Confidence level of every reported sigma
set interval_level 0.68
