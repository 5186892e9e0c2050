* TIA servo hold in track mode after power-up
.include cells/tia.spice
.include benches/photodiode.spice

* Ease the absolute tolerances
* abstol and vntol are those of the dc bench.
.option abstol=1e-11 vntol=1e-5 chgtol=1e-14
.include benches/power_up.spice
.param cpd=0.7p tramp=1u zt=10k
.param high={(zt-10k)/90k}

* Supply ramp and reference
* The reference and the range pin ramp with the supply. A reference at its full 20 uA from
* time zero lifts iref up to 0.5 V above vdd early in the ramp.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref pwl(0 0 {tramp} 20u)
rref vdd iref 10meg
erange range 0 vdd 0 {high}
rrange range high_gain 1k

* Photodiode at 1 nA and load
xpd pd in photodiode cpd={cpd} idark=0
iphoto 0 pd dc 1n
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

.control
set nodes = ( v(xdut.vd) v(xdut.bias_vd) v(xdut.xcore.xservo.track) v(out) )
save $nodes

* Run from power-up
tran 200n 1.5m 0 200n uic

* Write the waveforms with 15 digits
* Steps near a mode change can differ only in the 11th digit, which the default 10 would merge.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata hold.txt $nodes
.endc
.end
