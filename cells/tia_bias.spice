* Mirror bias

.subckt tia_bias vdd vss iref bias_vd bias_bleed bias_source bias_source_cascode bias_buffer bias_good

* Mirror the reference
xref_diode iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 $ long channel, low gm/ID for a quiet copy
xsource_sink bias_source iref vss vss sg13_lv_nmos w=4u l=2u ng=1 $ same as the reference diode
xsource_diode bias_source bias_source vdd vdd sg13_lv_pmos w=44u l=2u ng=4 $ source unit, 20 uA at 0.45 uA/um
xbuffer_sink bias_buffer iref vss vss sg13_lv_nmos w=4u l=2u ng=1 $ same as the reference diode
xbuffer_diode bias_buffer bias_buffer vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ buffer unit, 1 uA/um

* Set the follower cascode level
* The drop that sets the M5 drain carries half of I_track, so it grows with temperature as the
* saturation voltage of M5 does. The followers drive their cascode gates through local copies of
* the NMOS diode below, which returns bias_source_cascode to the M5C gate level.
xtrack_feed track_gate bias_bleed vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit, I_track
xtrack_diode track_gate track_gate vss vss sg13_lv_nmos w=26u l=1u ng=2 $ 2 uA/um
xsource_cascode_sink cascode_level track_gate vss vss sg13_lv_nmos w=26u l=1u ng=2 $ I_track
xsource_drain_drop vdd source_drain vss rppd w=1u l=32.5u b=0 $ 8.4 kOhm, M5 drain 0.24 V below vdd at typical
xsource_cascode_diode cascode_level cascode_level source_drain vdd sg13_lv_pmos w=52u l=0.5u ng=4 $ M5C density at I_track/2
xdriver_feed bias_source_cascode bias_bleed vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 $ half P1 unit
xdriver_diode bias_source_cascode bias_source_cascode cascode_level vss sg13_lv_nmos w=13u l=0.13u ng=2 $ driver density at I_track/2
xsource_cascode_cap bias_source_cascode vdd cap_cmim w=20u l=20u $ 0.6 pF local decoupling

* Set the replica cascode level
* The core regulates its own cascode, so this level only biases the replicas below.
xcore_feed replica_cascode bias_source vdd vdd sg13_lv_pmos w=44u l=2u ng=4 $ follower source unit, 20 uA
xcore_diode replica_cascode replica_cascode core_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M4 unit
xcore_drain_drop core_drain vss vss rppd w=1u l=52u b=0 $ 13.5 kOhm, M1 drain level at 20 uA

* Generate the tracking current
* Both generator branches repeat one core slice (M1 unit under two M4 units on
* replica_cascode), so the replica sees the drain voltage of M1 at every corner.
xreplica replica_drain gen_gate vss vss sg13_lv_nmos w=5u l=0.2u ng=1 $ M1 replica unit
xreplica_cascode1 gen_gate replica_cascode replica_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M4 unit
xreplica_cascode2 gen_gate replica_cascode replica_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M4 unit
xwide1 wide_drain gen_gate gen_source vss sg13_lv_nmos w=5u l=0.2u ng=1 $ M1 replica unit
xwide2 wide_drain gen_gate gen_source vss sg13_lv_nmos w=5u l=0.2u ng=1 $ M1 replica unit
xwide3 wide_drain gen_gate gen_source vss sg13_lv_nmos w=5u l=0.2u ng=1 $ M1 replica unit
xwide4 wide_drain gen_gate gen_source vss sg13_lv_nmos w=5u l=0.2u ng=1 $ M1 replica unit
xwide_cascode1 gen_pgate replica_cascode wide_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M4 unit
xwide_cascode2 gen_pgate replica_cascode wide_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M4 unit
xgen_res gen_source vss vss rppd w=2u l=11.3u b=0 $ 1.5 kOhm, 24 gm(replica) = 15 mS at typical
xgen_feed1 gen_gate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit at a quarter of I_track for headroom
xgen_feed2 gen_gate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xgen_feed3 gen_gate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xgen_feed4 gen_gate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xgen_diode1 gen_pgate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xgen_diode2 gen_pgate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xgen_diode3 gen_pgate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xgen_diode4 gen_pgate gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit

* Detect start-up
* The generator also rests with no current. The kick device draws current from
* gen_pgate only while the replica gate is below threshold, so it is off in operation.
xstart_load start_gate bias_source vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 $ weak pull-up, about 0.5 uA
xstart_sense start_gate gen_gate vss vss sg13_lv_nmos w=2u l=1u ng=1 $ outruns the pull-up once the replica conducts
xstart_kick gen_pgate start_gate vss vss sg13_lv_nmos w=1u l=1u ng=1 $ strong enough to pull gen_pgate down against the P1 diodes

* report the bias lines up
* A copy of the bleed line races a fixed share of iref, so bias_good rises
* only once the tracking current has passed the filters into bias_bleed.
xgood_src good_sense bias_bleed vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ 2.2 to 3.9 uA once the bleed line is up
xgood_sink good_sense iref vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 1.5 uA, trips at 40 to 70 % of the bleed current
xgood_inv1_p good_mid good_sense vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xgood_inv1_n good_mid good_sense vss vss sg13_lv_nmos w=1u l=1u ng=1
xgood_inv2_p bias_good good_mid vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xgood_inv2_n bias_good good_mid vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Copy the tracking current
* A P1 diode at I_track leaves only 0.23 V under bias_bleed at slow_hot, so the
* copy is a low-voltage cascode mirror with its sink drains held near 0.1 V.
xmirror_feed1 mirror_top gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit, half of I_track in two
xmirror_feed2 mirror_top gen_pgate vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xmirror_shift mirror_top mirror_gate vss rppd w=1u l=15u b=0 $ 3.9 kOhm, sets the sink drain level
xmirror_cascode mirror_gate mirror_top mirror_drain vss sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion for a low saturation voltage
xmirror_sink mirror_drain mirror_gate vss vss sg13_lv_nmos w=20u l=2u ng=2 $ long channel sink unit

* Filter the copy gates
* Both gates are filtered because the generator noise, amplified by its own
* loop, would otherwise dominate bias_bleed from 100 kHz to 10 MHz.
xsink_filter_res mirror_gate sink_gate vss rppd w=1u l=385u b=0 $ 100 kOhm, corner near 80 kHz
xsink_filter_cap sink_gate vss cap_cmim w=115u l=115u $ about 20 pF
xcascode_filter_res mirror_top cascode_gate vss rppd w=1u l=200u b=0 $ 52 kOhm
xcascode_filter_cap cascode_gate vss cap_cmim w=60u l=60u $ about 5 pF

* Drive bias_bleed
xbleed_cascode1 bias_bleed cascode_gate bleed_drain vss sg13_lv_nmos w=20u l=1u ng=2 $ same as the mirror cascode
xbleed_cascode2 bias_bleed cascode_gate bleed_drain vss sg13_lv_nmos w=20u l=1u ng=2 $ same as the mirror cascode
xbleed_sink1 bleed_drain sink_gate vss vss sg13_lv_nmos w=20u l=2u ng=2 $ same as the mirror sink
xbleed_sink2 bleed_drain sink_gate vss vss sg13_lv_nmos w=20u l=2u ng=2 $ same as the mirror sink
xbleed_diode bias_bleed bias_bleed vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ P1 unit
xbleed_cap bias_bleed vdd cap_cmim w=60u l=60u $ about 5 pF, shunts sink noise above 10 MHz

* Set the servo target
xvd_cascode bias_vd cascode_gate vd_drain vss sg13_lv_nmos w=20u l=1u ng=2 $ same as the mirror cascode
xvd_sink vd_drain sink_gate vss vss sg13_lv_nmos w=20u l=2u ng=2 $ same as the mirror sink
xvd_drop vdd bias_vd vss rppd w=1u l=82u b=0 $ 21 kOhm, 0.55 V at half of I_track

.ends tia_bias
