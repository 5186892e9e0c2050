* Feedback bank
.subckt tia_feedback vss in vsa vsb

* path a, 10 kOhm, C2a four units and C1a nine blocks
* C2 keeps its top plate on the input, so the bottom plate's parasitic sits on the driven node.
xc2a_1 in vsa cap_cmim w=12.85u l=12.85u $ 0.25 pF unit, C2a 1.0 pF sets R2 (C1a + C2a) near 10 ns
xc2a_2 in vsa cap_cmim w=12.85u l=12.85u
xc2a_3 in vsa cap_cmim w=12.85u l=12.85u
xc2a_4 in vsa cap_cmim w=12.85u l=12.85u
xc1a_1 vsa vss cap_cmim w=25.9u l=25.9u $ 1.01 pF, C1a plus the node parasitics centres the R2 span 0.16 dB below 80 dBOhm, which the pulse figure at the slow corners needs
xc1a_2 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_3 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_4 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_5 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_6 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_7 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_8 vsa vss cap_cmim w=25.9u l=25.9u
xc1a_9 vsa vss cap_cmim w=25.9u l=25.9u

* path b, 100 kOhm, C2b three units and C1b nine blocks
xc2b_1 in vsb cap_cmim w=8.2u l=8.2u $ 0.1 pF unit, C2b 0.3 pF
xc2b_2 in vsb cap_cmim w=8.2u l=8.2u
xc2b_3 in vsb cap_cmim w=8.2u l=8.2u
xc1b_1 vsb vss cap_cmim w=50.57u l=50.57u $ 3.84 pF, C1b 34.6 pF centres 100 dBOhm with R2 of 1 kOhm
xc1b_2 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_3 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_4 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_5 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_6 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_7 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_8 vsb vss cap_cmim w=50.57u l=50.57u
xc1b_9 vsb vss cap_cmim w=50.57u l=50.57u

* estimate wiring
xinw in vss cparasitic c=20f
xvsaw vsa vss cparasitic c=30f
xvsbw vsb vss cparasitic c=60f
.ends tia_feedback
