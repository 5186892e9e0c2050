* Photodiode bench model
* The signal current is injected into node pd by the testbench; the dark current flows the same way.
.subckt photodiode pd in cpd=0.7p
cj pd 0 {cpd}
rshunt pd 0 100meg
rseries pd in 20
idark 0 pd dc 1n
.ends photodiode
