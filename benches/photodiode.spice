* Photodiode bench model
* The signal current is injected into node pd by the testbench; the dark current flows the same way.
.subckt photodiode pd in cpd=0.7p idark=1n
cj pd 0 {cpd}
rshunt pd 0 100meg
rseries pd in 20
idark 0 pd dc {idark}
.ends photodiode
