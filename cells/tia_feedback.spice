* Feedback bank
.subckt tia_feedback vdd vss in vsa vsb

* Path a, 10 kOhm: C2a two units, C1a thirty units of about 0.1 pF
* C2 keeps its top plate on the input, so the bottom plate's parasitic sits on the driven node.
xc2a_1 in vsa cap_cmim w=7.1u l=7.1u
xc2a_2 in vsa cap_cmim w=7.1u l=7.1u
xc1a_1 vsa vss cap_cmim w=23.6u l=23.6u
xc1a_2 vsa vss cap_cmim w=23.6u l=23.6u
xc1a_3 vsa vss cap_cmim w=23.6u l=23.6u

* Path b, 100 kOhm: C2b three units, C1b twelve blocks of about 4 pF
xc2b_1 in vsb cap_cmim w=8.2u l=8.2u
xc2b_2 in vsb cap_cmim w=8.2u l=8.2u
xc2b_3 in vsb cap_cmim w=8.2u l=8.2u
xc1b_1 vsb vss cap_cmim w=51u l=51u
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

* Wire loads
xinw in vss cparasitic c=20f
xvsaw vsa vss cparasitic c=30f
xvsbw vsb vss cparasitic c=60f
.ends tia_feedback
