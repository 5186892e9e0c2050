* TIA pulse response through a range change
.include cells/tia.spice
.include benches/photodiode.spice
.param cpd=0.7p tramp=1u tsettle=250u tswitch=300u
.param ilow=0.2u wlow=30n ihigh=0.1u whigh=100n

* Supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref dc 20u
rref vdd iref 10meg

* Range pin, 10 kOhm first, 100 kOhm from tswitch with a 1 ns edge
vrange range 0 pwl(0 0 {tswitch} 0 {tswitch+1n} {vdd})
rrange range high_gain 1k

* Pulses at 10 kOhm, then at 100 kOhm after recovery
* Each pulse moves its capacitor node by less than 50 mV, and 20 us between pulses lets the servo restore it.
* The mean photocurrent stays below 1 nA.
xpd pd in photodiode cpd={cpd}
vsense pulses pd dc 0
isig 0 pulses pwl(0 0
+ {tsettle} 0 {tsettle+1n} {ilow} {tsettle+wlow} {ilow} {tsettle+wlow+1n} 0
+ {tsettle+20u} 0 {tsettle+20u+1n} {ilow} {tsettle+20u+wlow} {ilow} {tsettle+20u+wlow+1n} 0
+ {tsettle+40u} 0 {tsettle+40u+1n} {ilow} {tsettle+40u+wlow} {ilow} {tsettle+40u+wlow+1n} 0
+ {tswitch+20u} 0 {tswitch+20u+1n} {ihigh} {tswitch+20u+whigh} {ihigh} {tswitch+20u+whigh+1n} 0
+ {tswitch+40u} 0 {tswitch+40u+1n} {ihigh} {tswitch+40u+whigh} {ihigh} {tswitch+40u+whigh+1n} 0
+ {tswitch+60u} 0 {tswitch+60u+1n} {ihigh} {tswitch+60u+whigh} {ihigh} {tswitch+60u+whigh+1n} 0)
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

.control
save v(out) i(vsense) v(high_gain)
tran 0.5n 361u 249u 10n uic
let isig = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out) isig v(high_gain)
.endc
.end
