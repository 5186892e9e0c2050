* TIA input-referred noise, 100 kOhm range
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
echo "vd_v = $&v(xdut.vd)"
noise v(out) isig dec 50 1meg 50meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
