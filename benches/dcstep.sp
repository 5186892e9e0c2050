* TIA recovery from DC photocurrent ramps and a step
.include cells/tia.spice
.include benches/photodiode.spice

* Ease the absolute tolerances
* With the default 1 pA and 1 uV, ngspice stopped with "timestep too small" where the servo hands over to track mode.
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15
.param cpd=0.7p tramp=1u zt=10k
.param tprobe=140u tspace=5u

* Probe size for the range, 6 fC at 10 kOhm and 10 fC at 100 kOhm
.param high={(zt-10k)/90k}
.param iprobe={0.2u-0.1u*high} wprobe={30n+70n*high} gap={200n+300n*high}

* Supply ramp, reference and range pin
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 {vdd*high}
rrange range high_gain 1k

* Photodiode and load
xpd pd in photodiode cpd={cpd}
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

* Ramp to 1 uA and back at 2 nA/us, then step by 100 nA with a 1 us edge
vdist dist pd dc 0
idist 0 dist pwl(0 0 150u 0 650u 1u 750u 1u 1250u 0 1350u 0 1351u 100n)

* Probe doublets from before the first disturbance to the end
* Each positive pulse is followed by an equal negative one, so the probes leave no charge
* on the capacitor nodes and add no mean photocurrent, however close they are.
vprobe probes pd dc 0
iprobe_up 0 probes pulse(0 {iprobe} {tprobe} 1n 1n {wprobe} {tspace})
iprobe_down 0 probes pulse(0 {-iprobe} {tprobe+wprobe+gap} 1n 1n {wprobe} {tspace})

.control
* Recorded vectors
set nodes = ( v(out) v(in) v(high_gain) v(xdut.vd) v(xdut.vsa) v(xdut.vsb) v(xdut.xcore.dc_gate) )
save i(vprobe) i(vdist) $nodes

tran 0.5n 1451u 139u 20n uic
let isig = i(vprobe)
let idist = i(vdist)
set wr_singlescale
set wr_vecnames
wrdata recover.txt isig idist $nodes
.endc
.end
