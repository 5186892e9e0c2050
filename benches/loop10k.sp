* TIA loop gain, 10 kOhm range, broken at vd
.include cells/tia_core.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_bias.spice
.include cells/tia_buffer.spice
.include benches/photodiode.spice
.param cpd=0.7p

* Supply, reference and range pin
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 0
rrange range high_gain 1k

* Blocks as in the top level, with a Tian probe between the core and the follower
xcore vdd 0 in vd_core bias_vd bias_bleed high_gain bias_good ready tia_core
vloop vd_core vd_follower dc 0 ac 1
iloop 0 vd_follower dc 0 ac 0
xfollower vdd 0 vd_follower vsa vsb vo bias_source bias_source_cascode high_gain ready tia_follower
xfeedback 0 in vsa vsb tia_feedback
xbias vdd 0 iref bias_vd bias_bleed bias_source bias_source_cascode bias_buffer bias_good tia_bias
xbuffer vdd 0 vo out bias_buffer tia_buffer

* Photodiode and load
xpd pd in photodiode cpd={cpd}
cload out 0 0.5p

.control
op
echo "vd_v = $&v(vd_core)"
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10g
wrdata loop_v.txt v(vd_core) v(vd_follower)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 100k 10g
wrdata loop_i.txt i(vloop)
.endc
.end
