* Servo state for the operating point
* The servo's window logic and the ready latch are bistable while the supplies are stepped, and
* ngspice then fails every homotopy and falls back to a short transient that stops in mid start-up.
* These nodesets start the search in the run state. They are released after the first iterations,
* so the operating point is still a solution of the circuit alone.
.nodeset v(xdut.ready)={vdd}
.nodeset v(xdut.xcore.xservo.ready_b)=0
.nodeset v(xdut.xcore.xservo.set)={vdd}
.nodeset v(xdut.xcore.xservo.settle)={vdd}
.nodeset v(xdut.xcore.xservo.settle_b)=0
.nodeset v(xdut.xcore.xservo.in_window)={vdd}
.nodeset v(xdut.xcore.xservo.window_b)=0
.nodeset v(xdut.xcore.xservo.acquire)=0
.nodeset v(xdut.xcore.xservo.track)={vdd}
.nodeset v(xdut.xcore.xservo.acquire_n)=0
.nodeset v(xdut.xcore.xservo.acquire_p)={vdd}
.nodeset v(xdut.xcore.xservo.above)=0
.nodeset v(xdut.xcore.xservo.below)=0
