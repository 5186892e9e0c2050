* Source follower
.subckt tia_follower vdd vss vd vsa vsb vo bias_source bias_source_cascode high_gain ready

* invert the range pin with a slow edge
xinvp high_gain_b high_gain vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ long channel, weak drive
xinvn high_gain_b high_gain vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xcinv high_gain_b vss cap_cmim w=8u l=8u $ 0.1 pF, a few ns edge on the source switches

* couple vd to the follower gates
xcc vg vd cap_cmim w=89u l=89u $ 12 pF, bottom plate on vd, coupling corner near 0.3 kHz with M22
xccw vd vss cparasitic c=0.1p

* set the gate level from a follower replica
* One 20 uA unit feeds a follower slice at the followers' density, so vsa and vsb sit one follower Vgs above vgref.
xm22a vsref vgref vgref vsref sg13_lv_pmos w=25u l=0.13u ng=3 $ 1/18 of M2 at 20 uA
xsrcref vsref bias_source vdd vdd sg13_lv_pmos w=44u l=2u ng=4 $ source unit, 20 uA
xrg vgref vss vss rppd w=2u l=48u b=0 $ 6.5 kOhm, vgref near 0.13 V tracks vo = I5 R2

* bias the pseudo-resistor gate
* M22B at 0.4 uA places the gate of M22 one Vgs above vgref, so M22 stays near 50 MOhm over the corners.
xpseudo_src pseudo_gate bias_source vdd vdd sg13_lv_pmos w=0.88u l=2u ng=1 $ 1/50 of a source unit
xm22b pseudo_gate pseudo_gate vgref vss sg13_lv_nmos w=10u l=1u ng=1
xm22 vg pseudo_gate vgref vss sg13_lv_nmos w=0.15u l=60u ng=1 $ W/L 1/4000 of M22B

* short M22 until the core reports vd inside its window
xinvrp ready_b ready vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xinvrn ready_b ready vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xshort vg ready_b vgref vss sg13_lv_nmos w=1u l=1u ng=1 $ long, so its off leakage stays far below the M22 current

* decouple the cascode gate line
* Cgd of the cascodes couples the capacitor-node swing into this line, and a soft line bends the in-band response above 1 MHz.
xcasc_filter bias_source_cascode vdd cap_cmim w=115u l=115u $ 20 pF

* path a followers, 10 kOhm range
* The cascoded source must stay above a few MOhm, because its conductance times the capacitor-node swing adds a rising term at low frequency.
xm2a vo vg vsa vsa sg13_lv_pmos w=450u l=0.13u ng=45 $ weak inversion at 0.36 mA, gm near 7 mS, own well
xm5ca vsa bias_source_cascode casa vdd sg13_lv_pmos w=480u l=0.5u ng=24 $ gm*ro near 100 at 0.75 uA/um
xm5a casa gate_a vdd vdd sg13_lv_pmos w=800u l=2u ng=40 $ 18 source units, 0.36 mA at 0.45 uA/um
xtgan gate_a high_gain_b bias_source vss sg13_lv_nmos w=2u l=0.13u ng=1
xtgap gate_a high_gain bias_source vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffa gate_a high_gain_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls the gate to vdd in the 100 kOhm range

* path b followers, 100 kOhm range, with RSb setting the dominant pole
xm2b vo vg vsbp vsbp sg13_lv_pmos w=450u l=0.13u ng=45 $ as M2a
xm5cb vsbp bias_source_cascode casb vdd sg13_lv_pmos w=480u l=0.5u ng=24 $ as M5Ca
xm5b casb gate_b vdd vdd sg13_lv_pmos w=800u l=2u ng=40 $ as M5a
xtgbn gate_b high_gain bias_source vss sg13_lv_nmos w=2u l=0.13u ng=1
xtgbp gate_b high_gain_b bias_source vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffb gate_b high_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pulls the gate to vdd in the 10 kOhm range
xrsb vsbp vsb vss rppd w=2u l=6.2u b=0 $ about 0.9 kOhm, pole with C1b near 3 MHz, loop crossover near 30 MHz

* keep the idle follower biased
* A few nA keep the idle follower's source alive. More would let the idle follower drive its own C1 from vg and return that current into vo.
xkeepa casa bias_source vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 $ about 3 nA
xkeepb casb bias_source vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 $ about 3 nA

* shared load
xr2 vo vss vss rppd w=4u l=10.4u b=0 $ 625 Ohm, vo near 0.22 V at 0.36 mA

* estimate wiring
xvgw vg vss cparasitic c=10f
xvsaw vsa vss cparasitic c=20f
xvsbw vsbp vss cparasitic c=20f
xvow vo vss cparasitic c=20f
.ends tia_follower
