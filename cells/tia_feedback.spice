* Feedback bank
.subckt tia_feedback vss in vsa vsb

* path a, 10 kOhm, C2a two units and C1a three blocks
* C2 keeps its top plate on the input, so the bottom plate's parasitic sits on the driven node.
xc2a_1 in vsa cap_cmim w=7.1u l=7.1u $ 0.077 pF unit, C2a 0.15 pF keeps the follower pole near 300 MHz
xc2a_2 in vsa cap_cmim w=7.1u l=7.1u
xc1a_1 vsa vss cap_cmim w=23.6u l=23.6u $ 0.84 pF, C1a 2.5 pF plus the node parasitics centres 80 dBOhm at typical
xc1a_2 vsa vss cap_cmim w=23.6u l=23.6u
xc1a_3 vsa vss cap_cmim w=23.6u l=23.6u

* path b, 100 kOhm, C2b three units and C1b thirteen blocks
xc2b_1 in vsb cap_cmim w=8.2u l=8.2u $ 0.1 pF unit, C2b 0.3 pF
xc2b_2 in vsb cap_cmim w=8.2u l=8.2u
xc2b_3 in vsb cap_cmim w=8.2u l=8.2u
xc1b_1 vsb vss cap_cmim w=51u l=51u $ 3.9 pF, C1b 51 pF centres 100 dBOhm at typical
xc1b_2 vsb vss cap_cmim w=51u l=51u
xc1b_3 vsb vss cap_cmim w=51u l=51u
xc1b_4 vsb vss cap_cmim w=51u l=51u
xc1b_5 vsb vss cap_cmim w=51u l=51u
xc1b_6 vsb vss cap_cmim w=51u l=51u
xc1b_7 vsb vss cap_cmim w=51u l=51u
xc1b_8 vsb vss cap_cmim w=51u l=51u
xc1b_9 vsb vss cap_cmim w=51u l=51u
xc1b_10 vsb vss cap_cmim w=51u l=51u
xc1b_11 vsb vss cap_cmim w=51u l=51u
xc1b_12 vsb vss cap_cmim w=51u l=51u
xc1b_13 vsb vss cap_cmim w=51u l=51u

* estimate wiring
xinw in vss cparasitic c=20f
xvsaw vsa vss cparasitic c=30f
xvsbw vsb vss cparasitic c=60f
.ends tia_feedback
