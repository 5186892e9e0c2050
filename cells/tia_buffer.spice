* Output buffer
.subckt tia_buffer vdd vss vo out bias_buffer

* PMOS follower in its own well, weak inversion for a low |Vgs|
xmb vss vo out out sg13_lv_pmos w=160u l=0.13u ng=16

* Current source, ten P1 units at 20 uA
xmbs out bias_buffer vdd vdd sg13_lv_pmos w=50u l=1u ng=10

* Wire load
xoutw out vss cparasitic c=20f
.ends tia_buffer
