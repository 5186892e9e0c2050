* TIA power-up and DC levels, dark and at the largest DC photocurrent
.include cells/tia.spice
.include benches/photodiode.spice
.param cpd=0.7p tramp=1u

* Supply ramp, reference and range pin
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref dc 20u
rref vdd iref 10meg
vrange range 0 0
rrange range high_gain 1k

* Photodiode with its DC current, and load
xpd pd in photodiode cpd={cpd}
iphoto 0 pd dc 0
xdut vdd 0 in out iref high_gain tia
cload out 0 0.5p

.control
save i(vdd) v(in) v(out) v(xdut.vd) v(xdut.vsa) v(xdut.vsb) v(xdut.vo) v(xdut.xcore.xamp.x) v(xdut.xfollower.vg) v(xdut.bias_vd) v(xdut.bias_bleed) v(xdut.xcore.dc_gate) v(xdut.ready) v(xdut.bias_source) v(xdut.bias_source_cascode) v(xdut.bias_buffer)
set wr_singlescale
set wr_vecnames

* dark, only the photodiode's own 1 nA
tran 20n 200u uic
wrdata dc.txt i(vdd) v(in) v(out) v(xdut.vd) v(xdut.vsa) v(xdut.vsb) v(xdut.vo) v(xdut.xcore.xamp.x) v(xdut.xfollower.vg) v(xdut.bias_vd) v(xdut.bias_bleed) v(xdut.xcore.dc_gate) v(xdut.ready) v(xdut.bias_source) v(xdut.bias_source_cascode) v(xdut.bias_buffer)

* largest DC photocurrent the datasheet states
alter iphoto dc=1u
tran 20n 200u uic
wrdata dcmax.txt i(vdd) v(in) v(out) v(xdut.vd) v(xdut.vsa) v(xdut.vsb) v(xdut.vo) v(xdut.xcore.xamp.x) v(xdut.xfollower.vg) v(xdut.bias_vd) v(xdut.bias_bleed) v(xdut.xcore.dc_gate) v(xdut.ready) v(xdut.bias_source) v(xdut.bias_source_cascode) v(xdut.bias_buffer)
.endc
.end
