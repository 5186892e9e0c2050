* Step control of the power-up transients
* The benches that take their operating point or their DC levels from a power-up run it at
* steps of up to 200 ns: optran in the op benches, tran in dc and hold. trtol=1 shrinks the
* steps where the servo's mode logic switches. With the default trtol, steps of 50 to 200 ns
* stopped with "timestep too small" at a mode change at some corners; with trtol=1, steps of
* 500 ns still stopped at some mismatch samples where the acquire switches' midpoints are
* pulled up. At typical, 200 ns steps with trtol=1 gave the same operating points as 20 ns
* steps, within 0.01 mV of vd, in a third to a quarter of the time.
.option trtol=1
