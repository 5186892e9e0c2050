* TIA with vd opened for a loop probe
* Keep this wiring equal to cells/tia.spice, with vd split into the core side and the follower side.
.subckt tia_open_vd vdd vss in out iref high_gain vd_core vd_follower
xcore vdd vss in vd_core bias_vd bias_bleed high_gain bias_good ready tia_core
xfollower vdd vss vd_follower vsa vsb vo bias_source bias_source_cascode high_gain ready tia_follower
xfeedback vss in vsa vsb tia_feedback
xbias vdd vss iref bias_vd bias_bleed bias_source bias_source_cascode bias_buffer bias_good tia_bias
xbuffer vdd vss vo out bias_buffer tia_buffer
.ends tia_open_vd
