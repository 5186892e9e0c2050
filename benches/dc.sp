* TIA power-up and DC levels at three DC photocurrents
.include cells/tia.spice
.include benches/photodiode.spice

* Ease the absolute tolerances
* With the default 1 pA and 1 uV, ngspice stopped with "timestep too small" where the servo hands over to track mode.
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.include benches/power_up.spice
.param cpd=0.7p tramp=1u

* Supply ramp, reference and range pin
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 0
rrange range high_gain 1k

* Photodiode and load
* The photodiode's own dark current is off here, so iphoto alone sets the DC photocurrent.
xpd pd in photodiode cpd={cpd} idark=0
iphoto 0 pd dc 1n
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

.control
* Nodes that must settle, and the supply current
set nodes = ( v(in) v(out) v(xdut.vd) v(xdut.vsa) v(xdut.vsb) v(xdut.vo) v(xdut.ready) v(xdut.bias_good) )
set nodes = ( $nodes v(xdut.xcore.xamp.x) v(xdut.xcore.dc_gate) v(xdut.xfollower.vg) v(xdut.xfollower.vsbp) )
set nodes = ( $nodes v(xdut.bias_vd) v(xdut.bias_bleed) v(xdut.bias_source) v(xdut.bias_source_cascode) v(xdut.bias_buffer) )
save i(vdd) $nodes
set wr_singlescale
set wr_vecnames

* Power up at the photodiode's own dark current
* Each run lasts three times the 100 us start-up limit, so the last sample is the settled level.
tran 200n 300u uic
wrdata dc.txt i(vdd) $nodes

* Power up with no photocurrent
alter iphoto dc=0
tran 200n 300u uic
wrdata dczero.txt i(vdd) $nodes

* Power up at the largest DC photocurrent of the range
alter iphoto dc=1u
tran 200n 300u uic
wrdata dcmax.txt i(vdd) $nodes
.endc
.end
