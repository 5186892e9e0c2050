* Core amplifier and DC servo

.subckt tia_servo vdd vss vd bias_vd bias_bleed bleed_f bias_good dc_gate ready
* low-pass vd
xrlp vd vd_lp vss rppd w=1u l=1925u b=0 $ 500 kOhm, loads vd far less than R1
xclp vd_lp vss cap_cmim w=20u l=20u $ 0.6 pF, corner near 500 kHz

* derive reference currents
xpref nref bias_bleed vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ about 3 uA
xnref nref nref vss vss sg13_lv_nmos w=2u l=2u ng=1
xptref tref bias_bleed vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 $ about 54 nA
xntref tref tref vss vss sg13_lv_nmos w=4u l=1u ng=1 $ wide, so the tail below copies a small fraction

* set integrator tail
xnit tail tref vss vss sg13_lv_nmos w=0.15u l=25u ng=1 $ about 1.5 nA, sets the integrator zero

* integrate vd error, output scaled down tenfold
xnia da vd_lp tail vss sg13_lv_nmos w=2u l=2u ng=1 $ weak inversion at any tail
xnib db bias_vd tail vss sg13_lv_nmos w=2u l=2u ng=1
xpda da da vdd vdd sg13_lv_pmos w=10u l=4u ng=2 $ ten units against one at the output
xpdb db db vdd vdd sg13_lv_pmos w=10u l=4u ng=2
xpoa vint da vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xpob mo db vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* Long narrow mirror keeps mo near 0.1 V at tens of pA. A short one leaves saturation there and adds offset.
xnmo mo mo vss vss sg13_lv_nmos w=0.15u l=30u ng=1
xnmi vint mo vss vss sg13_lv_nmos w=0.15u l=30u ng=1

* hold the integral state
* cprop / cint sets the proportional gain and cprop with the integrator gm sets the zero.
* cint returns to the replica gate, so vint powers up at the replica level without a preset switch.
xcint vint vrep cap_cmim w=141u l=141u $ 30 pF
xcprop vd_lp vint cap_cmim w=9.5u l=9.5u $ 0.14 pF, crossover near 4 kHz at 1 nA and 8 kHz at 1 uA

* convert vint to current
xrdeg vdd vi_s vss rppd w=1u l=154u b=0 $ 40 kOhm degeneration flattens the transconductance
xpvi dc_gate vint vi_s vdd sg13_lv_pmos w=4u l=1u ng=2
xndump dc_gate nref vss vss sg13_lv_nmos w=2.6u l=2u ng=1 $ 3.8 uA dump keeps xpvi between 4 and 8 uA

* replicate the converter at zero output
xrdegr vdd vir_s vss rppd w=1u l=154u b=0
xpvir vrep vrep vir_s vdd sg13_lv_pmos w=4u l=1u ng=2
xndumpr vrep nref vss vss sg13_lv_nmos w=2.31u l=2u ng=1 $ trimmed so vrep equals vint at idc = 0, typical

* mirror into Mdc
xndiode dc_gate dc_gate vss vss sg13_lv_nmos w=4u l=16u ng=4 $ four Mdc units, Mdc copies one quarter
xcgate dc_gate vss cap_cmim w=26u l=26u $ 1 pF, filters converter noise above a few hundred kHz

* detect vd above the window
xrst vd vd_s vss rppd w=1u l=1925u b=0 $ 500 kOhm with 5 pF, corner near 60 kHz keeps signal swings away from the detector
xcst vd_s vss cap_cmim w=58u l=58u
xpst tail_s bleed_f vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ about 1.5 uA
xpsa sa vd_s tail_s vdd sg13_lv_pmos w=8u l=1u ng=2 $ eight to one, trips about 75 mV above bias_vd
xpsb cmp bias_vd tail_s vdd sg13_lv_pmos w=1u l=1u ng=1
xnsa sa sa vss vss sg13_lv_nmos w=1u l=1u ng=1
xnsb cmp sa vss vss sg13_lv_nmos w=1u l=1u ng=1
xpi1 high_n cmp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xni1 high_n cmp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xpi2 st high_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xni2 st high_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* A weak pull-up makes cmp high while the tail is still off, so ready stays low until the bias lines are up.
xpcmp cmp vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ about 0.2 uA against the 1.5 uA tail

* detect vd far below bias_vd
xplt tail_l bleed_f vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ about 1.5 uA
xpla cmp_l vd_s tail_l vdd sg13_lv_pmos w=1u l=1u ng=1
xplb lb bias_vd tail_l vdd sg13_lv_pmos w=8u l=1u ng=2 $ eight to one, trips about 75 mV below bias_vd
xnla cmp_l lb vss vss sg13_lv_nmos w=1u l=1u ng=1
xnlb lb lb vss vss sg13_lv_nmos w=1u l=1u ng=1
xpcmpl cmp_l vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ same default for the low side

* declare ready only with vd inside the window
* Without the low side, vd passing through the window on its way down would release the follower's start-up short too early.
xpnor1 nor_mid cmp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xpnor2 ready cmp_l nor_mid vdd sg13_lv_pmos w=1u l=0.5u ng=1
xnnor1 ready cmp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xnnor2 ready cmp_l vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* hold Mdc off while vd sits above the window, so the keep-alive source lifts in
xnoff dc_gate st vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends tia_servo

.subckt tia_input_sink vdd vss in dc_gate bleed_f
* sink the DC input current
xmdc in dc_gate vss vss sg13_lv_nmos w=1u l=16u ng=1 $ long, low gm, saturated up to 1 uA
xmka in bleed_f vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 $ keep-alive near 21 nA
.ends tia_input_sink

.subckt tia_core_amp vdd vss in vd bias_bleed bleed_f high_gain
* filter the bleed gate
xrbf bias_bleed bleed_f vdd rppd w=1u l=192u b=0 $ 50 kOhm
xcbf bleed_f vdd cap_cmim w=82u l=82u $ 10 pF to vdd, corner near 300 kHz with the Mbl gate

* amplify
xm1 x in vss vss sg13_lv_nmos w=120u l=0.2u ng=12 $ fixed M1, 24 replica units at 24 I_track
xm4 vd g4 x vss sg13_lv_nmos w=20u l=0.13u ng=4 $ four M4 units at 65 uA each

* regulate the cascode
* M1 has a gm*ro near 15 at L = 0.2 um, so a plain cascode passed only half of gm1's current and G1 stayed near 35.
* The booster holds x at its own Vgs, about 0.27 V, which keeps M1 saturated and lifts G1 to about 75.
xmbst g4 x vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ weak inversion at 10 uA for a low Vgs at x
xmbld g4 bleed_f vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ about 10 uA from the bleed gate
xmbl x bleed_f vdd vdd sg13_lv_pmos w=95u l=1u ng=19 $ 19 P1 units, bleed of 19 I_track

* load vd
* M3 carries three I_track beside R1, so the load reaches 0.2 mA at slow_cold and M4 never cuts
* off while vd drives its capacitance at full swing.
xr1 vdd vd vdd rppd w=1u l=20.3u b=0 $ 5.3 kOhm carries 2 I_track at 0.55 V drop
xm3 vd bleed_f vdd vdd sg13_lv_pmos w=15u l=1u ng=3 $ three P1 units

* estimate wiring
xcwx x vss cparasitic c=10f
xcwd vd vss cparasitic c=10f
xcwi in vss cparasitic c=10f

* switch Ccomp at 10 kOhm
* Rz adds a zero near 60 MHz that takes back the phase of follower a, so the crossover can sit at 1.5 times its pole.
xrz vd ccomp_t vss rppd w=2u l=4.0u b=0 $ 550 Ohm, plus the switch near 590 Ohm
xccomp ccomp_t ccomp_b cap_cmim w=53.5u l=53.5u $ 4.3 pF, 10 kOhm loop crossover near 170 MHz
xmsw ccomp_b comp_on vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 40 Ohm on
xccomp_keep ccomp_b vdd vss vss sg13_lv_nmos w=1u l=10u ng=1 $ about 40 kOhm, holds ccomp_b and damps the 100 kOhm loop through Ccomp
xpinv comp_pre high_gain vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xninv comp_pre high_gain vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xrinv comp_pre comp_on vss rppd w=1u l=77u b=0 $ 20 kOhm slows the gate edge to a few ns
xcinv comp_on vss cap_cmim w=10u l=10u

.ends tia_core_amp

.subckt tia_core vdd vss in vd bias_vd bias_bleed high_gain bias_good ready
xservo vdd vss vd bias_vd bias_bleed bleed_f bias_good dc_gate ready tia_servo
xsink vdd vss in dc_gate bleed_f tia_input_sink
xamp vdd vss in vd bias_bleed bleed_f high_gain tia_core_amp
.ends tia_core
