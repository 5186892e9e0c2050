* TIA loop gain, 100 kOhm range, broken at vd
.include benches/tia_open_vd.spice
.include benches/photodiode.spice
.param cpd=0.7p

* Supply, reference and range pin
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 {vdd}
rrange range high_gain 1k

* Tian probe between the core and the follower
xdut vdd 0 in out iref high_gain vd_core vd_follower tia_open_vd
vloop vd_core vd_follower dc 0 ac 1
iloop 0 vd_follower dc 0 ac 0

* Photodiode and load
xpd pd in photodiode cpd={cpd}
cload out 0 0.5p

* Step control of the power-up
.include benches/power_up.spice

.control
* reach the operating point through power-up
* Newton cannot settle the servo's mode logic and ready latch from a cold start, so every operating
* point below is the state at the end of 300 us of transient from zero with the supplies on.
optran 0 0 0 200n 300u 0
op
echo "vd_v = $&v(vd_core)"
set wr_singlescale
set wr_vecnames
ac dec 20 100k 10g
wrdata loop_v.txt v(vd_core) v(vd_follower)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 100k 10g
wrdata loop_i.txt i(vloop)
.endc
.end
