* TIA DC servo loop gain, 100 kOhm range, broken at Mdc's gate
.include cells/tia_core.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_bias.spice
.include cells/tia_buffer.spice
.include benches/photodiode.spice
.param cpd=0.7p idc=1n

* Supply, reference and range pin
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 {vdd}
rrange range high_gain 1k

* Core split at dc_gate, with a Tian probe from the servo to Mdc
xservo vdd 0 vd bias_vd bias_bleed bias_good gate_servo ready tia_servo
vloop gate_servo gate_mdc dc 0 ac 1
iloop 0 gate_mdc dc 0 ac 0
xsink vdd 0 in gate_mdc bias_bleed tia_input_sink
xamp vdd 0 in vd bias_bleed high_gain tia_core_amp

* Other blocks as in the top level
xfollower vdd 0 vd vsa vsb vo bias_source bias_source_cascode high_gain ready tia_follower
xfeedback 0 in vsa vsb tia_feedback
xbias vdd 0 iref bias_vd bias_bleed bias_source bias_source_cascode bias_buffer bias_good tia_bias
xbuffer vdd 0 vo out bias_buffer tia_buffer

* Photodiode with its DC current, and load
xpd pd in photodiode cpd={cpd}
iphoto 0 pd dc {idc}
cload out 0 0.5p

.control
op
echo "vd_v = $&v(vd)"
let vd_error = 1000*(v(vd)-v(bias_vd))
echo "vd_error_mv = $&vd_error"
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
wrdata loop_v.txt v(gate_servo) v(gate_mdc)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1 10meg
wrdata loop_i.txt i(vloop)
.endc
.end
