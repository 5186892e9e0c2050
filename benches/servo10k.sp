* TIA DC servo loop gain, 10 kOhm range, broken at Mdc's gate
.include benches/tia_open_gate.spice
.include benches/photodiode.spice
.param cpd=0.7p idc=1n

* Supply, reference and range pin
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 0
rrange range high_gain 1k

* Tian probe from the servo to Mdc
xdut vdd 0 in out iref high_gain gate_servo gate_mdc tia_open_gate
vloop gate_servo gate_mdc dc 0 ac 1
iloop 0 gate_mdc dc 0 ac 0

* Photodiode with its DC current, and load
xpd pd in photodiode cpd={cpd}
iphoto 0 pd dc {idc}
cload out 0 0.5p

* Step control of the power-up
.include benches/power_up.spice

.control
* reach the operating point through power-up
* Newton cannot settle the servo's mode logic and ready latch from a cold start, so every operating
* point below is the state at the end of 300 us of transient from zero with the supplies on.
optran 0 0 0 200n 300u 0
op
echo "vd_v = $&v(xdut.vd)"
let vd_error = 1000*(v(xdut.vd)-v(xdut.bias_vd))
echo "vd_error_mv = $&vd_error"
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
wrdata loop_v.txt v(gate_servo) v(gate_mdc)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1 10meg
wrdata loop_i.txt i(vloop)
.endc
.end
