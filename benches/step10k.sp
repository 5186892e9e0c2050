* TIA step response, 10 kOhm range
.include cells/tia.spice
.include benches/photodiode.spice
.param cpd=0.7p tramp=1u tstep=150u

* Supply ramp, reference and range pin
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 0
rrange range high_gain 1k

* Photodiode with a 0.5 uA step, 1 ns edge
xpd pd in photodiode cpd={cpd}
isig 0 pd pwl(0 0 {tstep} 0 {tstep+1n} 0.5u)
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

* Time grid for the step window
* Its edges are breakpoints, so the solver keeps sub-ns steps from 20 ns before the step without a global maximum step.
vgrid grid 0 pulse(0 1 149.98u 0.1n 0.1n 0.15n 0.5n)
rgrid grid 0 1k

* Tighter tolerances, because 1 % of the step is 50 uV
* A reltol of 1e-6 gave the same overshoot and settling to four digits at typical and slow_cold,
* and took four times as long.
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
save v(out)
tran 0.1n 150.07u 149.98u 10n uic
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc
.end
