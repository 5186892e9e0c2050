* Output buffer
.subckt tia_buffer vdd vss vo out bias_buffer

* follow vo in its own well
xmb vss vo out out sg13_lv_pmos w=160u l=0.13u ng=16 $ weak inversion at 0.2 mA, |Vgs| near 0.43 V, pole far above 1 GHz with 0.5 pF

* source the buffer current
xmbs out bias_buffer vdd vdd sg13_lv_pmos w=50u l=1u ng=10 $ ten P1 units at 20 uA

* estimate wiring
xoutw out vss cparasitic c=20f
.ends tia_buffer
