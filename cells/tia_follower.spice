* Source follower
.subckt tia_follower vdd vss vd vsa vsb vo bias_source bias_source_cascode high_gain ready

* Range select inverter, long channels for a slow edge
xinvp high_gain_b high_gain vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xinvn high_gain_b high_gain vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xcinv high_gain_b vss cap_cmim w=8u l=8u

* Coupling capacitor, bottom plate on the driven side
xcc vg vd cap_cmim w=89u l=89u
xccw vd vss cparasitic c=0.1p

* Gate level from a replica of the followers
* One P1 unit feeds a follower slice at the followers' density, so vg + |Vgs2| lands where vsa and vsb sit.
xm22a vsref vgref vgref vsref sg13_lv_pmos w=25u l=0.13u ng=3
xsrcref vsref bias_source vdd vdd sg13_lv_pmos w=44u l=2u ng=4
xrg vgref vss vss rppd w=2u l=48u b=0

* Pseudo-resistor gate bias
* M22B at 0.4 uA sets the gate of M22 one Vgs above vgref, so M22 holds a few hundred MOhm at every corner.
xpseudo_src pseudo_gate bias_source vdd vdd sg13_lv_pmos w=0.88u l=2u ng=1
xm22b pseudo_gate pseudo_gate vgref vss sg13_lv_nmos w=10u l=1u ng=1
xm22 vg pseudo_gate vgref vss sg13_lv_nmos w=0.15u l=60u ng=1

* Start-up short across M22 until the core reports a settled vd
xinvrp ready_b ready vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xinvrn ready_b ready vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xshort vg ready_b vgref vss sg13_lv_nmos w=1u l=1u ng=1

* Cascode gate decoupling
* Cgd of the cascodes couples the capacitor-node swing into this line, and a soft line bends the in-band response above 1 MHz.
xcasc_filter bias_source_cascode vdd cap_cmim w=115u l=115u

* Path a followers, 10 kOhm range
* The cascoded source must exceed 5 MOhm, because its conductance times the capacitor-node swing adds a rising term below 10 kHz.
xm2a vo vg vsa vsa sg13_lv_pmos w=450u l=0.13u ng=45
xm5ca vsa bias_source_cascode casa vdd sg13_lv_pmos w=480u l=0.5u ng=24
xm5a casa gate_a vdd vdd sg13_lv_pmos w=800u l=2u ng=40
xtgan gate_a high_gain_b bias_source vss sg13_lv_nmos w=2u l=0.13u ng=1
xtgap gate_a high_gain bias_source vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffa gate_a high_gain_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Path b followers, 100 kOhm range, with RSb setting the dominant pole
xm2b vo vg vsbp vsbp sg13_lv_pmos w=450u l=0.13u ng=45
xm5cb vsbp bias_source_cascode casb vdd sg13_lv_pmos w=480u l=0.5u ng=24
xm5b casb gate_b vdd vdd sg13_lv_pmos w=800u l=2u ng=40
xtgbn gate_b high_gain bias_source vss sg13_lv_nmos w=2u l=0.13u ng=1
xtgbp gate_b high_gain_b bias_source vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffb gate_b high_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrsb vsbp vsb vss rppd w=2u l=6.2u b=0

* Keep-alive sources for the idle path
* A few nA keep the idle follower's source biased. More would let the idle follower drive its own C1 from vg and return that current into vo.
xkeepa casa bias_source vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1
xkeepb casb bias_source vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1

* Shared load
xr2 vo vss vss rppd w=4u l=10.4u b=0

* Wire loads
xvgw vg vss cparasitic c=10f
xvsaw vsa vss cparasitic c=20f
xvsbw vsbp vss cparasitic c=20f
xvow vo vss cparasitic c=20f
.ends tia_follower
