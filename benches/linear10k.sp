* TIA linearity, 10 kOhm range, 0.3 Vpp at 37.5 MHz
.include cells/tia.spice
.include benches/photodiode.spice
.param cpd=0.7p tramp=1u tsine=300u fsine=37.5meg isine=15u

* Supply ramp, reference and range pin
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 0
rrange range high_gain 1k

* Photodiode with a zero-mean sine
* A cosine start leaves no mean charge on C2, where a sine start would leave I/w on it.
xpd pd in photodiode cpd={cpd}
isig 0 pd sin(0 {isine} {fsine} {tsine} 0 90)
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

* Time grid for the measured window
* Its edges are breakpoints, so the solver keeps short steps there without a global maximum step.
vgrid grid 0 pulse(0 1 300.2u 0.1n 0.1n 0.15n 0.5n)
rgrid grid 0 1k

.control
* Internal nodes for the swing table
set nodes = ( v(in) v(xdut.vd) v(xdut.xfollower.vg) v(xdut.vsa) v(xdut.vsb) )
set nodes = ( $nodes v(xdut.xfollower.vsbp) v(xdut.vo) v(out) v(xdut.xcore.xamp.x) )
save $nodes

tran 0.05n 300.8u 300.2134u 10n uic
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(out)
wrdata nodes.txt $nodes
.endc
.end
