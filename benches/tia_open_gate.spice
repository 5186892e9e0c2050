* TIA with the servo output opened for a loop probe
* Keep this wiring equal to cells/tia.spice and tia_core, with dc_gate split into the servo side and Mdc's side.
.include cells/tia_core.spice

.subckt tia_open_gate vdd vss in out iref high_gain gate_servo gate_mdc
xservo vdd vss vd bias_vd bleed_f high_gain bias_good gate_servo keep_gate ready tia_servo
xsink vdd vss in gate_mdc keep_gate tia_input_sink
xamp vdd vss in vd bias_bleed bleed_f high_gain tia_core_amp
xfollower vdd vss vd vsa vsb vo bias_source bias_source_cascode high_gain ready tia_follower
xfeedback vss in vsa vsb tia_feedback
xbias vdd vss iref bias_vd bias_bleed bias_source bias_source_cascode bias_buffer bias_good tia_bias
xbuffer vdd vss vo out bias_buffer tia_buffer
.ends tia_open_gate
