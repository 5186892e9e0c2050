* TIA transimpedance, 100 kOhm range
.include cells/tia.spice
.include benches/photodiode.spice
.param cpd=0.7p

* Supply, reference and range pin
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 {vdd}
rrange range high_gain 1k

* Photodiode and load
xpd pd in photodiode cpd={cpd}
isig 0 pd dc 0 ac 1
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

* Step control of the power-up
.include benches/power_up.spice

.control
* reach the operating point through power-up
* Newton cannot settle the servo's mode logic and ready latch from a cold start, so every operating
* point below is the state at the end of 300 us of transient from zero with the supplies on.
optran 0 0 0 200n 300u 0
op
echo "in_v = $&v(in)"
echo "vd_v = $&v(xdut.vd)"
echo "out_v = $&v(out)"
ac dec 20 100 2g
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(out)
.endc
.end
