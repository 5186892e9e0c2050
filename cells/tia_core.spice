* Core amplifier and DC servo

.subckt tia_servo vdd vss vd bias_vd bleed_f high_gain bias_good dc_gate keep_gate ready

* derive the unit currents
xref_source ref_top bleed_f vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ about 3 uA
xref_diode ref_top ref_top vss vss sg13_lv_nmos w=6u l=20u ng=6
xunit_feed keep_gate ref_top vss vss sg13_lv_nmos w=1u l=20u ng=1 $ one sixth
xunit_pdiode keep_gate keep_gate vdd vdd sg13_lv_pmos w=10u l=20u ng=10 $ PMOS unit line, about 50 nA a finger
xunit_nfeed unit_n keep_gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xunit_ndiode unit_n unit_n vss vss sg13_lv_nmos w=1u l=20u ng=1 $ NMOS unit line

* set the cascode line of the stacks
* A four-unit stack still passes about 3 % more current at 0.8 V than at 0.4 V, so the cascodes
* hold the top of every tail and sink stack at the unit line's level, whatever the state's level.
xcas_feed cas_gate keep_gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xcas_diode cas_gate cas_gate cas_mid vss sg13_lv_nmos w=4u l=1u ng=4 $ cascode density at a unit's current
xcas_unit cas_mid cas_mid vss vss sg13_lv_nmos w=1u l=20u ng=1 $ unit diode

* invert the range pin
xrange_p range_10k high_gain vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xrange_n range_10k high_gain vss vss sg13_lv_nmos w=1u l=1u ng=1

* attenuate the error for the track pair
* The pair sees a twentieth of the vd error, which keeps the track gains small with 10 nA branches.
xdivider_top vd divider_mid vss rppd w=1u l=1445u b=0 $ 375 kOhm
xdivider_top2 divider_mid tap vss rppd w=1u l=385u b=0 $ 100 kOhm
xdivider_acq vd acquire_n divider_mid vss sg13_lv_nmos w=1u l=1u ng=1 $ attenuation of 5 in acquire mode, so large errors slew at the full acquire current
xdivider_bottom tap bias_vd vss rppd w=1u l=96u b=0 $ 25 kOhm
xtap_cap tap vss cap_cmim w=26u l=26u $ 1 pF

* attenuate the error for the proportional pair
* This divider stays at 20 in both modes, so the proportional current does not step at a mode change.
xprop_divider_top vd prop_tap vss rppd w=1u l=1830u b=0 $ 475 kOhm
xprop_divider_bottom prop_tap bias_vd vss rppd w=1u l=96u b=0 $ 25 kOhm
xprop_tap_cap prop_tap vss cap_cmim w=26u l=26u $ 1 pF

* compare with the target
* The pair's a side is copied into v_int at a quarter and a quarter of half its tail is taken back
* out by copies of the tail's own reference, so no low-current NMOS mirror sets the null. These NMOS
* devices are close to zero threshold at fast_hot and would not mirror tens of nA there.
xtrack_a track_load_a tap track_tail vss sg13_lv_nmos w=40u l=10u ng=4
xtrack_b track_load_b bias_vd track_tail vss sg13_lv_nmos w=40u l=10u ng=4
* The tail is built from the same cascoded four-unit stacks as the sinks below, so the sinks take
* back exactly an eighth of it.
xtail_cas track_tail cas_gate tail_top vss sg13_lv_nmos w=8u l=1u ng=8
xtail_1 tail_top unit_n tail_1 vss sg13_lv_nmos w=8u l=20u ng=8 $ eight stacks of four units, 100 nA
xtail_2 tail_1 unit_n tail_2 vss sg13_lv_nmos w=8u l=20u ng=8
xtail_3 tail_2 unit_n tail_3 vss sg13_lv_nmos w=8u l=20u ng=8
xtail_4 tail_3 unit_n vss vss sg13_lv_nmos w=8u l=20u ng=8
xtail_10k_cas track_tail cas_gate tail_10k_top vss sg13_lv_nmos w=16u l=1u ng=16
xtail_10k_1 tail_10k_top unit_n tail_10k_1 vss sg13_lv_nmos w=16u l=20u ng=16 $ sixteen more at 10 kOhm
xtail_10k_2 tail_10k_1 unit_n tail_10k_2 vss sg13_lv_nmos w=16u l=20u ng=16
xtail_10k_3 tail_10k_2 unit_n tail_10k_3 vss sg13_lv_nmos w=16u l=20u ng=16
xtail_10k_4 tail_10k_3 unit_n tail_10k_on vss sg13_lv_nmos w=16u l=20u ng=16
* The range switches are split, with their midpoints pulled to vdd in the 100 kOhm range, because
* a single off NMOS at ff and 85 C leaked 26 nA into the tail and 5 nA out of the state.
xtail_10k_on1 tail_10k_on range_10k tail_10k_sw vss sg13_lv_nmos w=8u l=1u ng=8 $ eight sink switches, as the stacks
xtail_10k_on2 tail_10k_sw range_10k vss vss sg13_lv_nmos w=8u l=1u ng=8
xtail_10k_off tail_10k_sw range_10k vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xtrack_load_a track_load_a track_load_a vdd vdd sg13_lv_pmos w=40u l=10u ng=40 $ wide for the 6 uA sides of acquire mode
xtrack_load_b track_load_b track_load_b vdd vdd sg13_lv_pmos w=40u l=10u ng=40

* integrate
* The copy has no cascode, because the state sits only 0.24 V below vdd at fast_hot with little
* photocurrent. At L = 10 um it moves by 0.5 % over the state's whole range.
xtrack_int_up v_int track_load_a vdd vdd sg13_lv_pmos w=10u l=10u ng=10 $ a quarter of the a side
xtrack_int_cas v_int cas_gate sink_top vss sg13_lv_nmos w=1u l=1u ng=1
xtrack_int_down sink_top unit_n sink_1 vss sg13_lv_nmos w=1u l=20u ng=1 $ four units in series, an eighth of the tail
xtrack_int_down2 sink_1 unit_n sink_2 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_down3 sink_2 unit_n sink_3 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_down4 sink_3 unit_n vss vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10k_cas v_int cas_gate sink_10k_top vss sg13_lv_nmos w=2u l=1u ng=2
xtrack_int_10k sink_10k_top unit_n sink_10k_1 vss sg13_lv_nmos w=1u l=20u ng=1 $ twice more at 10 kOhm
xtrack_int_10k2 sink_10k_1 unit_n sink_10k_2 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10k3 sink_10k_2 unit_n sink_10k_3 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10k4 sink_10k_3 unit_n sink_10k_on vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10kb sink_10k_top unit_n sink_10kb_1 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10kb2 sink_10kb_1 unit_n sink_10kb_2 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10kb3 sink_10kb_2 unit_n sink_10kb_3 vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10kb4 sink_10kb_3 unit_n sink_10k_on vss sg13_lv_nmos w=1u l=20u ng=1
xtrack_int_10k_on1 sink_10k_on range_10k sink_10k_sw vss sg13_lv_nmos w=1u l=1u ng=1
xtrack_int_10k_on2 sink_10k_sw range_10k vss vss sg13_lv_nmos w=1u l=1u ng=1
xtrack_int_10k_off sink_10k_sw range_10k vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* raise the tail and the matching sink in acquire mode
* Both switches are split, and the midpoints are pulled to vdd when off, so the inner devices sit
* at a negative Vgs and leak nothing into the tail or into v_int at 85 C.
* The acquire reference fades, so the tail and its sink fall together and stay in ratio. Their
* split switches only open once the fade is over.
xacq_feed acq_feed_mid keep_gate vdd vdd sg13_lv_pmos w=10u l=20u ng=10 $ ten PMOS units, 0.5 uA
xacq_feed_on acq_gate acquire_p acq_feed_mid vdd sg13_lv_pmos w=2u l=1u ng=1
xacq_diode acq_gate acq_gate vss vss sg13_lv_nmos w=10u l=20u ng=10
xacq_tail acq_tail_mid acq_gate vss vss sg13_lv_nmos w=240u l=20u ng=240 $ 12 uA in acquire mode, long for a matched drain error
xacq_tail_on1 acq_tail_sw acquire_slow acq_tail_mid vss sg13_lv_nmos w=8u l=0.5u ng=8 $ eight sink switches, so both fade in ratio where the switches limit
xacq_tail_on2 track_tail acquire_slow acq_tail_sw vss sg13_lv_nmos w=8u l=0.5u ng=8
xacq_tail_off acq_tail_sw pull_gate vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xacq_sink acq_sink_mid acq_gate vss vss sg13_lv_nmos w=30u l=20u ng=30 $ 1.5 uA, an eighth of the acquire tail
xacq_sink_cas acq_sink_c acq_level acq_sink_mid vss sg13_lv_nmos w=1u l=1u ng=1
xacq_sink_on1 acq_sink_sw acquire_slow acq_sink_c vss sg13_lv_nmos w=1u l=0.5u ng=1
xacq_sink_on2 v_int acquire_slow acq_sink_sw vss sg13_lv_nmos w=1u l=0.5u ng=1
xacq_sink_off acq_sink_sw pull_gate vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* The pull-ups may only turn on once the faded switches are fully off, or they would drive current
* from vdd into v_int and the tail. A low-threshold inverter sees acquire_slow below 0.25 V.
xpull_low_p pull_low acquire_slow pull_low_w vdd sg13_lv_pmos w=1u l=8u ng=1
xpull_low_p2 pull_low_w acquire_slow vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xpull_low_n pull_low acquire_slow vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* The pull-ups turn off within ns on entry and on over a few us on exit. A snap of the midpoints
* to vdd on exit stopped ngspice with "timestep too small" at 200 and 500 ns step limits.
xpull_gate_p pull_gate pull_low vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xpull_gate_n pull_gate pull_low vss vss sg13_lv_nmos w=1u l=20u ng=1 $ weak, with 1 pF
xpull_gate_cap pull_gate vss cap_cmim w=26u l=26u $ 1 pF
* The sink's cascode copies the tail node's level, one PMOS Vgs up and one NMOS Vgs down, because
* even at L = 20 um these NMOS devices pass 10 % more current at 0.8 V than at 0.4 V.
xacq_level_src acq_level keep_gate vdd vdd sg13_lv_pmos w=2u l=20u ng=2 $ 100 nA
xacq_level vss track_tail acq_level acq_level sg13_lv_pmos w=2u l=1u ng=1 $ own well

* fade the acquire currents
* The diode alone drains its line only as 1/t, so a unit sink ramps the line down instead, and the
* currents fall by e every 7 to 8 us. The fade must be slow, because the a-side load's gate swings
* with it and the copy carries that gate charge into the state.
xacq_fade acq_gate acquire_p acq_fade_mid vss sg13_lv_nmos w=1u l=1u ng=1
xacq_fade_sink acq_fade_mid unit_n vss vss sg13_lv_nmos w=1u l=20u ng=1 $ one unit
xacq_fade_cap acq_gate vss cap_cmim w=115u l=115u $ 20 pF

* compare for the proportional path
* A pair of its own keeps the proportional gain fixed while the integrating pair's tail moves.
xprop_a prop_load_a prop_tap prop_tail vss sg13_lv_nmos w=40u l=10u ng=4
xprop_b prop_load_b bias_vd prop_tail vss sg13_lv_nmos w=40u l=10u ng=4
xprop_tail prop_tail unit_n vss vss sg13_lv_nmos w=1u l=20u ng=1 $ 50 nA
xprop_tail_10k prop_tail_range unit_n vss vss sg13_lv_nmos w=2u l=20u ng=2
xprop_tail_on prop_tail range_10k prop_tail_range vss sg13_lv_nmos w=1u l=1u ng=1
xprop_load_a prop_load_a prop_load_a vdd vdd sg13_lv_pmos w=5u l=10u ng=5
xprop_load_b prop_load_b prop_load_b vdd vdd sg13_lv_pmos w=5u l=10u ng=5
xprop_turn prop_na prop_load_a vdd vdd sg13_lv_pmos w=5u l=10u ng=5
xprop_na prop_na prop_na vss vss sg13_lv_nmos w=5u l=10u ng=5

* feed the proportional current to the Mdc diode
xprop_up dc_gate prop_load_b vdd vdd sg13_lv_pmos w=3u l=10u ng=3
xprop_down dc_gate prop_na vss vss sg13_lv_nmos w=3u l=10u ng=3

* filter vd for the window detector
xwin_filter_res vd vd_f vss rppd w=1u l=615u b=0 $ 160 kOhm
xwin_filter_cap vd_f vss cap_cmim w=26u l=26u $ 1 pF, corner near 1 MHz

* compare for the window
xdet_a det_load_a vd_f det_tail vss sg13_lv_nmos w=20u l=2u ng=2
xdet_b det_load_b bias_vd det_tail vss sg13_lv_nmos w=20u l=2u ng=2
xdet_tail det_tail unit_n vss vss sg13_lv_nmos w=8u l=20u ng=8 $ 400 nA, far above the leakage of the sink copies at 85 C
xdet_load_a det_load_a det_load_a vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xdet_load_b det_load_b det_load_b vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xdet_turn_a det_na det_load_a vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xdet_turn_b det_nb det_load_b vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xdet_na det_na det_na vss vss sg13_lv_nmos w=2u l=10u ng=2
xdet_nb det_nb det_nb vss vss sg13_lv_nmos w=2u l=10u ng=2

* hold the integral state
* Rz gives acquire mode its proportional gain, and its drop vanishes at the null whatever the copies'
* offsets, so the change to track mode leaves no current step behind.
xzero v_int v_cap vss rppd w=1u l=462u b=0 $ 120 kOhm
xint_1 v_cap vss cap_cmim w=141u l=141u $ 30 pF, six of them
xint_2 v_cap vss cap_cmim w=141u l=141u
xint_3 v_cap vss cap_cmim w=141u l=141u
xint_4 v_cap vss cap_cmim w=141u l=141u
xint_5 v_cap vss cap_cmim w=141u l=141u
xint_6 v_cap vss cap_cmim w=141u l=141u

* preset the state while the bias lines come up
* A replica of the converter at 400 times its width and current sets v_int where Mdc carries about
* half the keep-alive current, so the first acquisition starts near its end and without windup.
* The switches are PMOS devices, because an off NMOS device leaks nA into v_int at 85 C.
xpreset_feed preset_bottom bias_bad vss vss sg13_lv_nmos w=4u l=1u ng=1
xpreset_res preset_level preset_bottom vss rppd w=1u l=173u b=0 $ 45 kOhm, about 20 uA
xpreset_diode preset_level preset_level preset_source vdd sg13_lv_pmos w=1600u l=2u ng=160 $ converter at 400 times its width, near 50 nA
xpreset_degen vdd preset_source vss rppd w=4u l=5.8u b=0 $ 375 Ohm
xpreset_on preset_mid bias_good preset_level vdd sg13_lv_pmos w=40u l=0.5u ng=4
xpreset_on2 v_cap bias_good preset_mid vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ narrow, its junction and gate leakage into the state weigh at 85 C
xpreset_hold preset_mid bias_good vss vss sg13_lv_nmos w=1u l=1u ng=1 $ puts the inner switch's gate 0.4 V above its source once off

* convert the state to Mdc current
xvi dc_gate v_int vi_source vdd sg13_lv_pmos w=4u l=2u ng=1 $ well below the keep-alive current at the state's top at fast_hot
xvi_degen vdd vi_source vss rppd w=1u l=577u b=0 $ 150 kOhm, over 1.3 uA at the state's floor at slow_hot
xdc_diode dc_gate dc_gate vss vss sg13_lv_nmos w=1u l=16u ng=1 $ Mdc copies this diode

* detect vd above and below the window
* The sink copies set the window at 4 (enter) or 16 (leave) times the other side, about 50 and 100 mV at vd.
xabove_src above det_load_a vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xabove_sink above det_nb vss vss sg13_lv_nmos w=8u l=10u ng=8
xabove_wide above_mid det_nb vss vss sg13_lv_nmos w=24u l=10u ng=24
xabove_wide_on above track above_mid vss sg13_lv_nmos w=1u l=1u ng=1
xbelow_src below det_load_b vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xbelow_sink below det_na vss vss sg13_lv_nmos w=8u l=10u ng=8
xbelow_wide below_mid det_na vss vss sg13_lv_nmos w=24u l=10u ng=24
xbelow_wide_on below track below_mid vss sg13_lv_nmos w=1u l=1u ng=1

* select the mode
* Track mode starts only once vd has stayed in the window for about 8 us after ready is set. The fast
* acquire loop holds vd while the follower gate settles through its start-up short and again after
* the short opens, and both modes integrate at the same pair's null, so the change leaves vd in place.
xwin_p1 win_mid above vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xwin_p2 in_window below win_mid vdd sg13_lv_pmos w=2u l=1u ng=1
xwin_n1 in_window above vss vss sg13_lv_nmos w=1u l=1u ng=1
xwin_n2 in_window below vss vss sg13_lv_nmos w=1u l=1u ng=1
xwin_inv_p window_b in_window vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xwin_inv_n window_b in_window vss vss sg13_lv_nmos w=1u l=1u ng=1
xsteady_src steady_mid keep_gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 $ 50 nA into 0.6 pF
xsteady_on steady steady_hold steady_mid vdd sg13_lv_pmos w=1u l=1u ng=1
xsteady_clear steady steady_hold vss vss sg13_lv_nmos w=1u l=1u ng=1
xhold_p1 steady_hold in_window vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xhold_p2 steady_hold ready vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xhold_n1 steady_hold in_window hold_nand vss sg13_lv_nmos w=1u l=1u ng=1
xhold_n2 hold_nand ready vss vss sg13_lv_nmos w=1u l=1u ng=1
xsteady_cap steady vss cap_cmim w=58u l=58u $ 5 pF, 35 to 70 us, for the acquire loop's tail through Rz to die out
xsteady_inv_p steady_b steady vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xsteady_inv_n steady_b steady vss vss sg13_lv_nmos w=1u l=1u ng=1
xsteady_ok_p steady_ok steady_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xsteady_ok_n steady_ok steady_b vss vss sg13_lv_nmos w=1u l=1u ng=1
xacq_p1 acquire steady_ok vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xacq_p2 acquire ready vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xacq_n1 acquire steady_ok acq_nand vss sg13_lv_nmos w=1u l=1u ng=1
xacq_n2 acq_nand ready vss vss sg13_lv_nmos w=1u l=1u ng=1
xtrk_p track acquire vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xtrk_n track acquire vss vss sg13_lv_nmos w=1u l=1u ng=1

* fade the acquire paths in and out
* The fade is slow against the acquire loop, so the error has settled before the gains drop.
xfade_n_res acquire acquire_n vss rppd w=1u l=1155u b=0 $ 300 kOhm
xfade_n_cap acquire_n vss cap_cmim w=82u l=82u $ 10 pF, 3 us
xfade_p_res track acquire_p vss rppd w=1u l=1155u b=0
xfade_p_cap acquire_p vss cap_cmim w=82u l=82u
* The acquire switches close at once and open slowly, 120 to 190 us after the change, once the
* acquire currents have faded.
xfade_slow_up acquire_slow track vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xfade_slow_on acquire_slow track fade_slow_mid vss sg13_lv_nmos w=1u l=1u ng=1
xfade_slow_sink fade_slow_mid unit_n vss vss sg13_lv_nmos w=1u l=20u ng=1 $ one unit, about 5 mV/us
xfade_slow_cap acquire_slow vss cap_cmim w=82u l=82u $ 10 pF

* wait for the settled window
xsettle_src settle_mid keep_gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1 $ 50 nA into 2 pF, about 25 us
xsettle_on settle window_b settle_mid vdd sg13_lv_pmos w=1u l=1u ng=1
xsettle_clear settle window_b vss vss sg13_lv_nmos w=1u l=1u ng=1
xsettle_cap settle vss cap_cmim w=37u l=37u $ 2 pF
xsettle_inv_p settle_b settle vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xsettle_inv_n settle_b settle vss vss sg13_lv_nmos w=1u l=1u ng=1

* latch ready
* Reset wins while the bias lines are down. Once set, ready holds whatever the window does.
xbad_p bias_bad bias_good vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xbad_n bias_bad bias_good vss vss sg13_lv_nmos w=1u l=1u ng=1
xset_p1 set_mid settle_b vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xset_p2 set bias_bad set_mid vdd sg13_lv_pmos w=2u l=1u ng=1
xset_n1 set settle_b vss vss sg13_lv_nmos w=1u l=1u ng=1
xset_n2 set bias_bad vss vss sg13_lv_nmos w=1u l=1u ng=1
xq_p1 q_mid bias_bad vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xq_p2 ready ready_b q_mid vdd sg13_lv_pmos w=2u l=1u ng=1
xq_n1 ready bias_bad vss vss sg13_lv_nmos w=1u l=1u ng=1
xq_n2 ready ready_b vss vss sg13_lv_nmos w=1u l=1u ng=1
xqb_p1 qb_mid set vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xqb_p2 ready_b ready qb_mid vdd sg13_lv_pmos w=2u l=1u ng=1
xqb_n1 ready_b set vss vss sg13_lv_nmos w=1u l=1u ng=1
xqb_n2 ready_b ready vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends tia_servo

.subckt tia_input_sink vdd vss in dc_gate keep_gate
* sink the DC input current
xmdc in dc_gate vss vss sg13_lv_nmos w=1u l=16u ng=1 $ long, low gm, saturated up to 1 uA
xkeep in keep_gate vdd vdd sg13_lv_pmos w=2u l=20u ng=2 $ two servo units, about 100 nA, well above the leakage at in at 85 C
.ends tia_input_sink

.subckt tia_core_amp vdd vss in vd bias_bleed bleed_f high_gain
* filter the bleed gate
xrbf bias_bleed bleed_f vdd rppd w=1u l=192u b=0 $ 50 kOhm
xcbf bleed_f vdd cap_cmim w=82u l=82u $ 10 pF to vdd, corner near 300 kHz with the Mbl gate

* amplify
xm1 x in vss vss sg13_lv_nmos w=120u l=0.2u ng=12 $ fixed M1, 24 replica units at 24 I_track
xm4 vd g4 x vss sg13_lv_nmos w=20u l=0.13u ng=4 $ four M4 units at 65 uA each

* regulate the cascode
* M1 has a gm*ro near 15 at L = 0.2 um, so a plain cascode passed only half of gm1's current and G1 stayed near 35.
* The booster holds x at its own Vgs, about 0.27 V, which keeps M1 saturated and lifts G1 to about 75.
xmbst g4 x vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ weak inversion at 10 uA for a low Vgs at x
xmbld g4 bleed_f vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ about 10 uA from the bleed gate
xmbl x bleed_f vdd vdd sg13_lv_pmos w=95u l=1u ng=19 $ 19 P1 units, bleed of 19 I_track

* load vd
* M3 carries three I_track beside R1, so the load reaches 0.2 mA at slow_cold and M4 never cuts
* off while vd drives its capacitance at full swing.
xr1 vdd vd vdd rppd w=1u l=20.3u b=0 $ 5.3 kOhm carries 2 I_track at 0.55 V drop
xm3 vd bleed_f vdd vdd sg13_lv_pmos w=15u l=1u ng=3 $ three P1 units

* estimate wiring
xcwx x vss cparasitic c=10f
xcwd vd vss cparasitic c=10f
xcwi in vss cparasitic c=10f

* switch Ccomp at 10 kOhm
* Rz adds a zero near 60 MHz that takes back the phase of follower a, so the crossover can sit at 1.5 times its pole.
xrz vd ccomp_t vss rppd w=2u l=4.0u b=0 $ 550 Ohm, plus the switch near 590 Ohm
xccomp ccomp_t ccomp_b cap_cmim w=53.5u l=53.5u $ 4.3 pF, 10 kOhm loop crossover near 170 MHz
xmsw ccomp_b comp_on vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 40 Ohm on
xccomp_keep ccomp_b vdd vss vss sg13_lv_nmos w=1u l=10u ng=1 $ about 40 kOhm, holds ccomp_b and damps the 100 kOhm loop through Ccomp
xpinv comp_pre high_gain vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xninv comp_pre high_gain vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xrinv comp_pre comp_on vss rppd w=1u l=77u b=0 $ 20 kOhm slows the gate edge to a few ns
xcinv comp_on vss cap_cmim w=10u l=10u

.ends tia_core_amp

.subckt tia_core vdd vss in vd bias_vd bias_bleed high_gain bias_good ready
xservo vdd vss vd bias_vd bleed_f high_gain bias_good dc_gate keep_gate ready tia_servo
xsink vdd vss in dc_gate keep_gate tia_input_sink
xamp vdd vss in vd bias_bleed bleed_f high_gain tia_core_amp
.ends tia_core
