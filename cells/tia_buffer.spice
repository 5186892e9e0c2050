* Output buffer
.subckt tia_buffer vdd vss vo out bias_buffer

* follow vo in its own well
xmb vss vo out out sg13_lv_pmos w=320u l=0.13u ng=32 $ deep weak inversion at 0.1 mA, so out stays 0.2 V below vdd at the top of the swing

* source the buffer current
xmbs out bias_buffer vdd vdd sg13_lv_pmos w=100u l=2u ng=10 $ five buffer units, 0.1 mA, near 0.15 V of saturation voltage

* estimate wiring
xoutw out vss cparasitic c=20f
.ends tia_buffer
