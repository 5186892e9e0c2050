* Source follower
.subckt tia_follower vdd vss vd vsa vsb vo bias_source bias_source_cascode high_gain ready

* invert the range pin with a slow edge
xinvp high_gain_b high_gain vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ long channel, weak drive
xinvn high_gain_b high_gain vss vss sg13_lv_nmos w=1u l=2u ng=1
xcinv high_gain_b vss cap_cmim w=8u l=8u $ 0.1 pF, a few ns edge on the switches

* couple vd to the follower gates
xcc vg vd cap_cmim w=89u l=89u $ 12 pF, bottom plate on vd, coupling corner near 0.4 kHz with M22
xccw vd vss cparasitic c=0.1p

* mirror a local sink bias
xsink_feed sink_bias bias_source vdd vdd sg13_lv_pmos w=44u l=2u ng=4 $ source unit, 20 uA
xsink_diode sink_bias sink_bias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ sink unit

* mirror the long source gate
* M5 runs at L = 4 um for its output resistance, so it takes its gate from a diode of the same length.
xsource_sink source_gate sink_bias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ sink unit, 20 uA
xsource_diode source_gate source_gate vdd vdd sg13_lv_pmos w=88u l=4u ng=4 $ long source unit

* set the gate level from a follower replica
* The divider takes its drop from vdd, so the capacitor nodes keep their headroom to the
* supply at every corner, and M22A places vgref one follower Vgs below that level.
xrtop vdd vsref vss rppd w=1u l=116u b=0 $ 30 kOhm, vsref 0.47 V below vdd at slow_cold
xm22a vsref vgref vgref vsref sg13_lv_pmos w=20u l=0.13u ng=2 $ M2a density at 20 uA
xrbot vgref vss vss rppd w=1u l=33u b=0 $ 8.6 kOhm
xcgref vgref vss cap_cmim w=58u l=58u $ 5 pF, quiets the midpoints of the idle switches

* bias the pseudo-resistor gate
* M22B at 3 uA places the gate of M22 one Vgs above vgref, so M22 conducts up to about 0.75 nA
* and stays near 35 MOhm for small offsets. At 85 C the follower gate leakage would saturate a smaller M22.
xpseudo_src pseudo_gate bias_source vdd vdd sg13_lv_pmos w=6.6u l=2u ng=1 $ 0.15 of a source unit
xm22b pseudo_gate pseudo_gate vgref vss sg13_lv_nmos w=10u l=1u ng=1
xm22 vg pseudo_gate vgref vss sg13_lv_nmos w=0.15u l=60u ng=1 $ W/L 1/4000 of M22B

* short M22 until the core reports vd inside its window
xinvrp ready_b ready vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xinvrn ready_b ready vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xshort vg ready_b short_mid vss sg13_lv_nmos w=1u l=1u ng=1 $ long, so its off leakage stays far below the M22 current
xshort_res short_mid vgref vss rppd w=1u l=2310u b=0 $ 600 kOhm, vg settles in 7 us, and the acquire loop crosses far above the 2 kHz corner it makes with CC

* decouple the cascode driver gates
xcasc_filter bias_source_cascode vdd cap_cmim w=37u l=37u $ 2 pF

* path a followers, 10 kOhm range
* The idle follower's gate is switched from vg to vdd, so neither its gate capacitance loads vd nor
* can it return current from its capacitor pair into R2. The midpoint of the series pair is held at
* vgref while idle, which keeps the off switch next to vg at zero Vds and its leakage out of vg. The
* pull-up is split the same way, and must be stiff, because an idle gate that follows vo through Cgd
* moves the idle capacitor node, and C2 carries that into the input.
xgate_vg_a gate_mid_a high_gain_b vg vss sg13_lv_nmos w=30u l=0.13u ng=2 $ about 40 Ohm at slow_cold
xgate_on_a gate_follower_a high_gain_b gate_mid_a vss sg13_lv_nmos w=30u l=0.13u ng=2
xgate_hold_a gate_mid_a high_gain vgref vss sg13_lv_nmos w=2u l=0.13u ng=1
xgate_up_a pull_mid_a high_gain_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xgate_off_a gate_follower_a high_gain_b pull_mid_a vdd sg13_lv_pmos w=12u l=0.13u ng=1 $ about 2 kOhm with the upper device
xpull_hold_a pull_mid_a high_gain_b vgref vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2a vo gate_follower_a vsa vsa sg13_lv_pmos w=300u l=0.13u ng=30 $ about 1.1 uA/um at 0.34 mA, own well
* hold the idle capacitor node at its working level
xnode_hold_a vsa high_gain_b vsref vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ only has to beat the off-source leakage
xm5ca vsa cascode_a casa vdd sg13_lv_pmos w=600u l=0.5u ng=30 $ 0.5 uA/um, weak inversion
xm5a casa gate_a vdd vdd sg13_lv_pmos w=1232u l=4u ng=56 $ 14 long source units, near 0.34 mA
xtgan gate_a high_gain_b source_gate vss sg13_lv_nmos w=2u l=0.13u ng=1
xtgap gate_a high_gain source_gate vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffa gate_a high_gain_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls the gate to vdd in the 100 kOhm range
xcas_hold_a casa high_gain_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ defines casa while both source devices are off
* Cgd of M5a carries the casa swing into its gate, which turns into a source conductance where the gate is capacitive.
xgate_cap_a gate_a vdd cap_cmim w=200u l=200u $ 60 pF, with the switch a 0.3 MHz filter on the mirror noise

* drive the path a cascode gate
* A local follower holds the line near 200 Ohm, because Cgd of M5Ca couples the capacitor-node swing into it.
xdriver_a vdd bias_source_cascode cascode_a vss sg13_lv_nmos w=100u l=0.13u ng=10 $ 0.2 mA
xdriver_sink_a cascode_a sink_bias_a vss vss sg13_lv_nmos w=100u l=1u ng=20 $ ten sink units
xsink_on_a sink_bias_a high_gain_b sink_bias vss sg13_lv_nmos w=2u l=0.13u ng=1
xsink_off_a sink_bias_a high_gain vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcascode_off_a cascode_a high_gain_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ turns M5Ca off in the 100 kOhm range

* path b followers, 100 kOhm range, with RSb setting the dominant pole
xgate_vg_b gate_mid_b high_gain vg vss sg13_lv_nmos w=12u l=0.13u ng=1
xgate_on_b gate_follower_b high_gain gate_mid_b vss sg13_lv_nmos w=12u l=0.13u ng=1
xgate_hold_b gate_mid_b high_gain_b vgref vss sg13_lv_nmos w=2u l=0.13u ng=1
xgate_up_b pull_mid_b high_gain vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
xgate_off_b gate_follower_b high_gain pull_mid_b vdd sg13_lv_pmos w=12u l=0.13u ng=1
xpull_hold_b pull_mid_b high_gain vgref vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2b vo gate_follower_b vsbp vsbp sg13_lv_pmos w=120u l=0.13u ng=12 $ 2.2 uA/um at 0.27 mA, small Cgd on vg
xnode_hold_b vsbp high_gain vsref vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm5cb vsbp cascode_b casb vdd sg13_lv_pmos w=480u l=0.5u ng=24 $ as M5Ca
xm5b casb gate_b vdd vdd sg13_lv_pmos w=968u l=4u ng=44 $ 11 long source units, near 0.27 mA
xtgbn gate_b high_gain source_gate vss sg13_lv_nmos w=2u l=0.13u ng=1
xtgbp gate_b high_gain_b source_gate vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffb gate_b high_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls the gate to vdd in the 10 kOhm range
xcas_hold_b casb high_gain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_cap_b gate_b vdd cap_cmim w=141u l=141u $ 30 pF, filters the mirror noise
xrsb vsbp vsb vss rppd w=2u l=3.6u b=0 $ 0.5 kOhm, pole with C1b near 5 MHz
xcsb vsbp vsb cap_cmim w=60.5u l=60.5u $ 5.5 pF, its zero near 55 MHz cancels the core pole of the 100 kOhm loop

* drive the path b cascode gate
xdriver_b vdd bias_source_cascode cascode_b vss sg13_lv_nmos w=100u l=0.13u ng=10 $ as path a
xdriver_sink_b cascode_b sink_bias_b vss vss sg13_lv_nmos w=100u l=1u ng=20
xsink_on_b sink_bias_b high_gain sink_bias vss sg13_lv_nmos w=2u l=0.13u ng=1
xsink_off_b sink_bias_b high_gain_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcascode_off_b cascode_b high_gain vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* shared load
xr2 vo vss vss rppd w=2u l=7.7u b=0 $ 1.03 kOhm, vo near 0.33 V at typical

* estimate wiring
xvgw vg vss cparasitic c=10f
xvsaw vsa vss cparasitic c=30f
xvsbw vsbp vss cparasitic c=30f
xvow vo vss cparasitic c=20f
.ends tia_follower
