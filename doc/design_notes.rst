Design notes
============

Each note records a failure met while the first cut was built, its cause and the fix. Figures come from the schematic at typical (tt, 1.2 V, 27 C) unless a note names another corner. Runs named "harness" were plain ngspice decks outside the project that instantiate the same cells; runs named "signoff" used ``signoff sim`` or ``signoff run`` on ``signoff/tia.toml``.

Values changed from the plan
----------------------------

These candidate values of the plan were changed after simulation. The notes below give the failures behind most of them.

.. list-table::
   :header-rows: 1

   * - Element
     - Plan
     - First cut
     - Reason
   * - C2a, C1a
     - 0.35 pF, about 4.9 pF
     - 0.15 pF, 2.5 pF
     - keeps follower a's pole near 300 MHz, above twice the 10 kOhm crossover
   * - C2b, C1b
     - 0.35 pF, about 52 pF
     - 0.3 pF, 51 pF
     - with R2 at 625 Ohm, centres 100 dBOhm at typical
   * - R2, I(M2)
     - 750 Ohm, 0.40 mA
     - 625 Ohm, 0.36 mA
     - vo near 0.22 V leaves the followers room below the capacitor nodes
   * - RSb
     - about 0.6 kOhm
     - about 0.9 kOhm
     - trades the 100 kOhm bandwidth (42 MHz) against peaking
   * - CC
     - 4 pF
     - 12 pF
     - moves the coupling corner to about 0.3 kHz, below the servo crossover
   * - M3
     - small PMOS beside R1
     - not used
     - R1 alone carries the 0.1 mA load current
   * - M4
     - plain cascode
     - regulated cascode
     - G1 of 75 instead of 34
   * - Ccomp
     - about 2 pF
     - 0.73 pF
     - the core pole with the regulated cascode needs less to reach 58 deg

Follower gate bias at 1.2 V
---------------------------

The follower gate sits near 0.13 V, so a PMOS pseudo-resistor with its gate at vss, as in the published bias, would run in deep subthreshold with a resistance that spreads by orders of magnitude over the corners. The DC level of vg is set instead by M22A, a diode-connected PMOS slice of the followers fed with 20 uA into an rppd resistor, so vsa and vsb land one follower Vgs above a level that tracks vo. M22 is an NMOS whose gate is held one Vgs above vgref by M22B at 0.4 uA, which keeps it near 50 MOhm at every corner (coupling corner 1 to 1.5 kHz with the first 4 pF CC, harness). The gate leakage of the two 450 um followers flows through M22 and raises vg by 3 to 22 mV, which is why M22 was not made larger.

Idle-node keepers conducted signal
----------------------------------

The first feedback bank held each idle capacitor node with a long diode-connected PMOS from vdd. In the active path that node sits near 0.55 V, so the diode carried several uA and its conductance, times the large capacitor-node swing, added a current that grows as 1/f. The 10 kOhm transimpedance read 94 dBOhm at 100 kHz (harness). The keepers were removed from ``tia_feedback``. Each follower path now has its own keep-alive source of about 3 nA in ``tia_follower``.

Keep-alive current made the idle follower work
----------------------------------------------

With about 1 uA of keep-alive current, the idle follower had enough gm to drive its own C1 from vg below about 100 kHz and returned that current into vo, which again raised the low-frequency gain. The keep-alive source was cut to a few nA (W/L of 0.15/60).

Follower current source too soft
--------------------------------

Built from P1 units (w=5u l=1u at 20 uA), M5 had only 0.24 V of Vds at 0.27 V Vdsat, so the cascoded source reached about 100 kOhm. Its conductance times the capacitor-node swing put a rising term below 100 kHz into the 10 kOhm range. M5 now runs at 0.45 uA/um with L = 2 um, and M5C at L = 0.5 um with a 0.3 V drop for M5. ``bias_source`` and ``bias_source_cascode`` are generated at these densities in ``tia_bias``, so their meaning differs from the P1 contract of the plan.

Core gain half of the plan
--------------------------

M1 at L = 0.2 um has a gm*ro near 15 at 1.3 mA, and the plain cascode M4 at 0.1 mA passed only about half of gm1's current. G1 measured 34 instead of 70, which held the 100 kOhm bandwidth near 22 MHz (harness). Longer M1 or M4, more M4 units and a higher drain level for M1 each gained less than 15 %. The cascode is now regulated by a booster (Mbst with a 10 uA load), which holds the M1 drain at the booster's Vgs (0.27 V at typical) and lifts G1 to 75. The core therefore no longer needs ``bias_cascode``, and the port was removed from ``tia_core`` and ``tia_bias``. The level stays inside ``tia_bias`` for its replica branches.

Resistive load on vd bent the in-band response
----------------------------------------------

The servo low-pass (100 kOhm, 3 pF) and the start-up detector filter (50 kOhm, 5 pF) loaded vd above 500 kHz, so G1 fell by about 15 % between 0.5 and 5 MHz and the 10 kOhm transimpedance dipped by 1.3 dB. Both series resistors are now 500 kOhm of rppd.

Cascode gate line coupled the capacitor-node swing
--------------------------------------------------

Cgd of the wide follower cascodes injects the capacitor-node swing into ``bias_source_cascode``. With only the bias diode behind it, that line moved above 1 MHz and the 10 kOhm response dipped by about 1 dB between 3 and 30 MHz, which also gave the step a slow tail. A 20 pF decoupling capacitor at the follower reduces the dip to about 0.4 dB. An ideal current source in place of M5 and M5C removes it (harness), so the rest of the dip is still in the cascoded source. The likely cause is the source node of M5C: about 2.7 pF (mostly the Cgs of M5C) against the 60 kOhm of M5 shorts that node above about 1 MHz, so the source's output conductance rises from gds5c/(gm5c ro5) to gds5c, about 50 uS, which is comparable to the admittance of C1a in the lower MHz range. Lower gds5c or a smaller source-node capacitance is the next step.

Start-up detector latched on power-up
-------------------------------------

The detector's hysteresis device sank more current than the comparator tail could supply, and the tail is off until the bias lines are up. The detector declared the core ready during the supply ramp and never tripped again, so the follower's start-up short was released at once. ``vd`` later crossed from 1.2 V down to 0.04 V and back, and CC left vg 0.48 V high, which the pseudo-resistor could not restore within milliseconds (signoff ``dc`` at typical). The hysteresis device was removed, and weak pull-ups now hold both comparator outputs in the not-ready state until the tail current flows.

Start-up released while vd fell through the window
--------------------------------------------------

A detector on the high side alone reported ready while vd fell through the window on its way down. The release now needs both a high-side and a low-side comparator to agree (a NOR of both), so ready means vd is within about 75 mV of ``bias_vd``.

Bang-bang start-up oscillated
-----------------------------

The 1.5 uA start-up current into ``in``, switched by the detector, and the servo's fast mode formed a relaxation oscillator once the follower gate was shorted, because with the main loop open a step of 1.5 uA moves ``in`` by about 1 V/us and vd by G1 times that. Both the start-up current and the fast mode were removed. The 21 nA keep-alive source lifts ``in`` while the detector holds Mdc off, and the servo then settles vd in its normal mode. At typical the core is ready about 60 us after the ramp, and vd is within 20 mV of its target at 150 us (harness).

Servo phase margin fell with the new core gain
----------------------------------------------

With G1 doubled, the servo's crossover at 1 nA moved into the region where the CC and M22 corner changes the plant, and the measured margin fell to -47 deg (signoff ``servo`` at typical). Part of that run sat on a wrong operating point (vd 115 mV low). After the start-up and vd-load fixes the margin was 52 deg, and raising CC from 4 pF to 12 pF, which moves that corner to about 0.3 kHz, gives 56 deg at 1 nA and 82 deg at 1 uA with cprop at 0.14 pF.

Overshoot with the smallest photodiode
--------------------------------------

With Ccomp at 0.54 pF the 10 kOhm step overshot by 11.2 % with a 0.4 pF photodiode at typical (loop margin 56 deg). Ccomp is now 0.73 pF, which gives 58 deg and 9.5 % (harness) and lowers the bandwidth from 172 to 161 MHz.

Step bench drove vsa out of its window
--------------------------------------

With C2a at 0.15 pF a 0.5 uA step ramps vsa at 3.3 V/us, so vsa left its window within 60 ns. The step was then cut to 0.25 uA. The reworked path keeps vsa in its window with the locked 0.5 uA, which the step deck uses again (R24 of the design review). Because 1 % of that step is 50 uV, the step deck tightens the tolerances (reltol 1e-5) for its own run. A reltol of 1e-6 gave the same overshoot and settling to four digits at typical and slow_cold.

Transient decks ran with sub-ns steps from time zero
----------------------------------------------------

``tran`` takes its print step as the largest internal step unless a maximum is given, so a 0.1 ns print step forced 1.5 million steps over the 150 us power-up. Each transient deck now gives a 10 ns maximum step and, where the measurement needs resolution, a grid source whose edges are breakpoints only in the measured window. The ``pulse`` bench runs in about 1 minute at typical.

Pulses accumulated charge on the capacitor nodes
------------------------------------------------

Pulses of 9 fC every 3 us moved vsa by 60 mV each, and the servo restores the node only over tens of us, so the third pulse saw a shifted operating point and read 1.1 dB low (harness). The pulses now carry at most 10 fC, which moves each capacitor node by less than 50 mV, and are 20 us apart.

Sine figure passed a dead amplifier
-----------------------------------

At slow_cold the servo loses vd and the output sine is only a few mV, yet its residual over 0.3 V read as 0.02 % and passed the linearity row (signoff run). The measurement now refuses a fit whose amplitude is more than 20 % away from 0.3 Vpp. In the same run a loop whose phase starts beyond -180 deg gave a margin of 426 deg, which passed the stability row, and such margins are now refused as well.

Open items after three attempts
-------------------------------

The 10 kOhm settling time is 28 to 30 ns at typical against 20 ns. The attempts were: Ccomp from 0.22 to 1.0 pF (the in-band dip did not move), removal of the resistive vd loads (settling 40 ns unchanged in shape), and the 20 pF cascode gate decoupling (40 ns to 30 ns). The 100 kOhm ripple is 1.25 dB at typical against 1 dB. The attempts were: RSb from 0.6 to 1.0 kOhm (ripple 1.7 to 0.6 dB, but the bandwidth fell from 48 to 36 MHz), a lower servo proportional gain (less droop at 100 kHz, servo margin below 40 deg), and CC raised to 12 pF (ripple 1.09 dB). Both rows stay in ``signoff/pending`` with these figures.

Benches for the servo, start-up, DC photocurrent and overload
-------------------------------------------------------------

These benches check the servo, start-up and overload behaviour that the third revision of the plan adds. Each one was run through ``signoff sim`` at typical on the first-cut schematic, and the cheap AC and servo benches also at the four other locked corners. Every figure below is from the schematic. The first-cut servo is known to fail most of these cases, so the misses stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
     - Run time at typical
   * - ``ac10k``, ``ac100k``
     - as before, now also judged from 100 Hz
     - ``lf_peak_db``, the highest level from 100 Hz to 100 kHz less the 2 MHz level
     - 3 s
   * - ``servo10k``
     - the servo loop of ``servo`` in the 10 kOhm range, at ``idc`` 1 nA and 1 uA
     - ``phase_margin_deg``
     - 3 s
   * - ``dc``
     - three power-ups from a 1 us ramp, 300 us each, at 0, 1 nA and 1 uA
     - unprefixed figures at 1 nA, ``zero_`` and ``max_`` for the others, ``startup_us``
     - 50 s
   * - ``dcstep``
     - 10 kOhm range, ramp from 0 to 1 uA at 2 nA/us and back, then a 100 nA step with a 1 us edge, probes every 5 us
     - ``recover_us`` (worst), ``recover1_us`` to ``recover3_us``, ``error_db``
     - 1 min 44 s
   * - ``overload``
     - 10 ns at ten times full scale (``zt`` = 10k: 300 uA, ``zt`` = 100k: 30 uA), probes every 2 us for 150 us
     - ``recover_us``, ``in_min_v``, ``in_max_v``, ``in_headroom_v``
     - 46 s for each range
   * - ``hold``
     - power-up at 1 nA as in ``dc``, run to 1.5 ms, in both ranges (``zt``), with the reference and the range pin ramped with the supply
     - from 0.5 to 1.5 ms: ``vd_offset_mv`` (largest \|vd - bias_vd\|), ``track_exits``, ``acquire_us`` (time out of track mode), ``out_wander_mv``
     - about 30 s for each range at fast_hot, at 200 ns steps

The run times are those of one ngspice process on this machine. ``dcstep`` took 1 min 35 s at slow_cold, 1 min 38 s at slow_hot, 2 min 11 s at fast_cold and 2 min 16 s at fast_hot. ``dc`` was not run at the other corners, so its times there are not known.

At slow_hot, fast_cold and fast_hot the probes before the first disturbance already read more than 1 dB off (+1.4 dB at slow_hot, where the 10 kOhm range also reads 81.1 dBOhm in ``ac10k``, and a core that cycles at fast_cold and fast_hot), and slow_cold is dead after its power-up. The ``recover`` measurement refuses those runs, so they give no figure at all, including the levels of ``in``.

How recovery is measured
~~~~~~~~~~~~~~~~~~~~~~~~

The probes are doublets: a positive pulse (0.2 uA for 30 ns at 10 kOhm, 0.1 uA for 100 ns at 100 kOhm) and, 200 ns or 500 ns later, an equal negative one. A doublet leaves no charge on the capacitor nodes and adds no mean photocurrent, so the probes can be as close as the recovery needs. Single pulses could not be, because a 6 fC pulse moves vsa by 40 mV with the first-cut C2a of 0.15 pF, and the servo takes tens of microseconds to remove that charge. Each half of a doublet is measured as in ``pulse``, against 80 or 100 dBOhm.

The disturbance is a separate current source (``idist``), so the measurement finds its start and end in the data. ``recover_us`` counts from the end of a disturbance to the first probe of the last run of probes that are within 1 dB and have the output polarity of the probes before the first disturbance. That run must last 10 us. After the ramp back down, the first-cut core cycles between its two states (as in R18 of the review), and two probes 5 us apart happened to read within 1 dB just before the step. Without the 10 us rule that window counted as recovered at 95 us. When a window never recovers, the figure is the time to its last probe, which is a lower bound and exceeds the row's limit by construction of the decks. The measurement refuses a run whose probes before the first disturbance are more than 1 dB off, so a dead amplifier cannot pass.

The first overload run stopped 60 us after the pulse, and the 100 kOhm range was back within 1 dB only 51 us after it, too late for the 10 us rule. The run now lasts 150 us after the pulse, longer than the 110 us that the first cut needs at 10 kOhm.

How track hold is measured
~~~~~~~~~~~~~~~~~~~~~~~~~~

An exit from track mode is a fall of the servo's ``track`` line below mid-supply, and a second exit counts only after the line has risen above mid-supply plus a tenth of VDD. ``hold`` limits its step to 200 ns and sets ``trtol=1``, which gave the exit counts and offsets of a 20 ns run to within 0.4 mV. With the default ``trtol``, 100 and 200 ns steps stopped with "timestep too small" at some corners. With ``trtol=1`` a 500 ns step still stopped in four of the sixteen mismatch samples and a 200 ns step at slow_cold, each where the acquire switches' midpoints snapped to vdd at the end of the fade. Those pull-ups now turn on over a few us. The measurement refuses a run that ends before 1.5 ms, a window with fewer than 1000 points or a step over 1 us in it.

How the step is measured
~~~~~~~~~~~~~~~~~~~~~~~~

``step10k`` feeds a 0.5 uA photocurrent step with a 1 ns edge 150 us after the supply ramp, and keeps ``out`` from 20 ns before the step to 70 ns after it. The baseline is the mean of ``out`` over the 10 ns before the step, and the final value the mean 50 to 60 ns after it. Overshoot is the largest excursion beyond the final value in the step's direction, as a share of the step. Settling is the time from the step until the output stays within 1 % of the step around the final value, to the end of the kept window. At the ss corners the flat top still rises slowly after that window, through the follower sources' output resistance that also gives the open ``ripple_10k`` and ``lf_peak_10k`` rows, so a final value read later gives a longer settling time.

How start-up is measured
~~~~~~~~~~~~~~~~~~~~~~~~

``startup_us`` is the worst of the three runs' ``settle_us``, the time after the ramp until every saved node stays within 1 mV of its last sample. A node that drifts slowly stays within 1 mV of its last sample although it is far from its real final level, which is what a millisecond tail through the follower's pseudo-resistor looks like in a 300 us run. A node whose slope over the last 20 % of the run would move it by more than 1 mV over another run of the same length therefore counts as unsettled for the whole run. A node that settles at a dead state would pass that test, so a run also counts as unsettled when vd ends more than 0.1 V from ``bias_vd`` (the ``--window`` option of the ``dc`` measurement). At typical, vd, vsa, vg and the idle vsb still drift by 0.04 to 0.13 mV/us at 300 us with 0 and 1 nA, and with 1 uA vd ends at 13 mV, because the first-cut servo never takes that current over (R26 of the review). ``startup_us`` therefore reads 299 us.

Results at typical
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Other corners
   * - ``lf_peak_10k``
     - at most 1 dB
     - 14.1 dB, near 4 kHz
     - 19.3 (slow_cold), 23.4 (slow_hot), 12.5 (fast_cold) dB, left out at fast_hot
   * - ``lf_peak_100k``
     - at most 1 dB
     - 1.31 dB
     - 1.02, 4.80, 5.06 dB in the same order
   * - ``stability_servo_10k``
     - at least 45 deg
     - 75.6 deg (1 nA), 99.3 deg (1 uA)
     - slow_hot 82.0 and 107.4 deg, fast_cold 51.1 deg at 1 nA, no crossing at slow_cold
   * - ``dcstep_recovery``
     - at most 50 us
     - not recovered in any window (99.2 us, a lower bound)
     - refused, probes off before the ramp
   * - ``overload_recovery``
     - at most 20 us
     - 105 us (10 kOhm), 51 us (100 kOhm)
     - slow_hot 100 kOhm not recovered in 150 us, the others refused
   * - ``overload_input_low``
     - in at least -0.3 V
     - 0.460 V in both ranges
     - slow_hot 100 kOhm 0.480 V, the others refused
   * - ``overload_input_high``
     - in at most VDD + 0.3 V
     - 2.20 V at 10 kOhm, 0.68 V at 100 kOhm
     - slow_hot 100 kOhm 0.70 V, the others refused
   * - ``startup``
     - at most 100 us
     - 299 us, not started in the run
     - not run
   * - ``startup_mismatch``
     - at most 100 us
     - 299 us in all 16 samples
     - not run

At fast_hot the mid-band level itself is broken (45.7 and 70.4 dBOhm), and the peak below the band then reads -48.6 and -50.4 dB, which would pass its row. The ``ac`` measurement therefore leaves ``lf_peak_db`` out when the 2 MHz level is more than 6 dB from the nominal that the bench passes (``--nominal 80`` or ``100``), so the row fails as not measured there. In ``dcstep`` the first-cut servo loses vd on the ramp up near 10 nA, as R19 of the review describes. The probes read -1.2 dB at 10 nA and -18 dB at 20 nA. vd then stays near 14 mV, in rises to 2.03 V, and the probes read about -43 to -47 dB until 35 us after the ramp has come back to zero, when the core starts to cycle. Under mismatch at typical (16 samples), only samples 4, 11 and 15 end the 1 nA run with vd within 0.1 V of ``bias_vd``. The others end between 0.02 and 1.2 V, and 12 of them never set ``ready``. With 1 uA, vd ends near 13 mV in every sample. ``output_dc_sigma`` still reads 4.5 mV in the same runs, because ``out`` follows vo, which the core's state hardly moves. The loop benches now take their wiring from ``benches/tia_open_vd.spice`` and ``benches/tia_open_gate.spice``. They give the same figures as before at typical (58.2 deg for ``loop10k`` and 54.9 deg for ``loop100k`` at 0.4 pF, 55.8 deg for ``servo`` at 1 nA).

Node swings at full scale
~~~~~~~~~~~~~~~~~~~~~~~~~

``linear10k`` and ``linear100k`` write every node of the swing table over the fitted window, and the ``sine`` measurement prints its mean, minimum and maximum (``vd_min_v`` and so on). The node list sits in one ``set nodes`` line of each deck. The swings are printed to the log even when the fit is refused. At typical on the first cut, neither output reaches 0.3 Vpp (the fitted 10 kOhm output is 0.076 Vpp), so no linearity figure is given:

.. list-table::
   :header-rows: 1

   * - Node
     - 10 kOhm, 37.5 MHz (V)
     - 100 kOhm, 10 MHz (V)
   * - ``in``
     - 0.452 to 0.529
     - 0.457 to 0.479
   * - ``vd``
     - 0.067 to 0.581
     - 0.171 to 0.825
   * - ``vg``
     - -0.310 to 0.205
     - -0.206 to 0.370
   * - ``vsa``
     - 0.240 to 0.610
     - 0.282 to 0.347
   * - ``vsb``
     - 0.237 to 0.241
     - 0.419 to 0.600
   * - ``vsbp``
     - 0.227 to 0.275
     - 0.337 to 0.730
   * - ``vo``
     - 0.107 to 0.315
     - 0.047 to 0.347
   * - ``out``
     - 0.539 to 0.734
     - 0.480 to 0.766
   * - ``x``
     - 0.059 to 0.311
     - 0.162 to 0.278

At slow_cold the servo has lost vd by 150 us in both benches (in near 0.88 V, vd near 17 mV, output swing under 4 mVpp), so the swing table there waits for the new servo. Note that ``ac10k`` at slow_cold finds a working operating point (81.1 dBOhm) that the power-up transient of the same corner does not reach.

Crossings
~~~~~~~~~

``signoff/crossings.toml`` runs ``ac10k``, ``ac100k``, ``dc`` and ``loop10k`` at five corners of its own, with the binding limits of those benches. You run it with ``make crossings``, which CI does not do.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - res, cap, hbt
     - Reason for the passives
   * - ``slow_cold_fast_passives``
     - ss, 1.14 V, -20 C
     - bcs, bcs, wcs
     - low R2 and low MIM capacitance both lower the transimpedance, against the least loop gain
   * - ``fast_hot_low_supply``
     - ff, 1.14 V, 85 C
     - bcs, bcs, bcs
     - as fast_hot, so only the supply changes
   * - ``slow_cold_high_supply``
     - ss, 1.26 V, -20 C
     - wcs, wcs, wcs
     - as slow_cold, so only the supply changes
   * - ``typical_cold``
     - tt, 1.2 V, -20 C
     - typical
     - only the temperature changes
   * - ``typical_hot``
     - tt, 1.2 V, 85 C
     - typical
     - only the temperature changes

The design has no HBT, so hbt only follows the MOS corner. The whole sweep was run once on the first-cut circuit, and its results are in ``doc/design_review.rst`` (Crossings). At ``slow_cold_fast_passives`` ``ac10k`` reads 36.3 dBOhm, because the servo leaves vd at VDD on an operating point that ngspice reached only by its transient fallback.

Signal path rework
------------------

Both signal paths were reworked for the third revision of the plan. The rework was first held back, because with the first-cut servo the range change left ``vd`` saturated for 20 to 40 us. The idle capacitor node of path a steps from its working level to its hold level, and C2a (1 pF) carries that charge into ``in``. The first-cut servo then forced Mdc off and cycled, so the first 100 kOhm pulse of ``pulse`` read -7.2 dB at typical. The rework is back in the cells together with the third-cut servo below, which takes the same charge back in acquire mode. C1a was later lowered from 1.03 to 1.01 pF a unit (see "Corners on the schematic").

Before it was brought back, the rework was checked with an ideal servo in a harness deck, where it met every locked AC, loop, noise and step row at all five corners (schematic). The values and the harness figures are below.

.. list-table::
   :header-rows: 1

   * - Element or figure
     - Rework
   * - R2, follower currents
     - 1.03 kOhm, about 0.34 mA (path a) and 0.27 mA (path b), no sink beside R2
   * - C2a, C1a, C2b, C1b
     - 1.0 pF, 9.1 pF, 0.3 pF, 34.6 pF (R2 (C1a + C2a) near 10.4 ns)
   * - RSb
     - 0.5 kOhm with 5.5 pF across it
   * - Ccomp
     - 4.3 pF with 0.55 kOhm in series
   * - Core load
     - R1 and M3, 0.2 mA at slow_cold
   * - Idle path
     - gate switched to vdd, capacitor node held at the replica level, source and cascode gate off
   * - Cascode gate line
     - driven by a local NMOS follower of 0.2 mA in each path
   * - Transimpedance over the corners (harness)
     - 79.18 to 80.95 dBOhm and 99.12 to 100.88 dBOhm
   * - Lowest bandwidth (harness, slow_hot)
     - 165.8 MHz at 1.0 pF and 62.7 MHz
   * - Ripple, phase margin (harness)
     - at most 0.85 and 0.39 dB, at least 59.1 and 62.9 deg
   * - Step at 0.5 uA (harness)
     - overshoot at most 8.8 %, 1 % settling at most 14.4 ns
   * - Noise at 100 kOhm (harness)
     - at most 0.68 pA/rtHz
   * - Linearity at slow_cold (harness)
     - 1.54 % at 10 kOhm, 0.79 % at 100 kOhm

The 10 kOhm linearity stays above 1 % because follower a's current swings by about +-50 % at full scale without a sink beside R2. A sink was measured as too nonlinear (Early voltage 1.2 to 2.3 V at L = 2 um over the vo swing), and a 1.2 mA cascoded source keeps only 18 to 25 uS of output conductance at slow_cold. The attempts at the linearity were follower a at 11 to 15 source units (3.63 to 1.54 %, the buffer leaves saturation at 15), an L = 0.5 um buffer device (1.56 %) and a wider M2a (2.21 %).

DC servo and start-up, second cut
---------------------------------

This section covers the work on the two-mode servo and on ``bias_good``. Only the bias-good detector is in the cells. Neither second-cut servo both found its operating point and started up within the count of runs, and both were replaced by the third cut. The figures below come from the schematic. Runs marked "harness" are plain ngspice decks outside the project, with C2a set to 0.5 pF and C1a to 9.5 pF in a scratch copy of ``tia_feedback``.

Bias-good detector
~~~~~~~~~~~~~~~~~~

A PMOS copy of the bleed line (W1 L4) is compared against an NMOS copy of ``iref`` (W1 L8), and two inverters turn the result into ``bias_good``. The detector trips when the bleed current has reached about 25 uA at every corner checked, because both sides scale with the same reference. Both detector branches carry 1.5 uA once the lines are up.

.. list-table:: Supply ramp of 1 us, no photocurrent (harness)
   :header-rows: 1

   * - Corner
     - bias_good rises
     - Bleed current at the rise
     - Final bleed current
     - Bias lines within 1 mV
   * - typical
     - 4.6 us
     - 24.8 uA
     - 50.9 uA
     - 17 us
   * - slow_cold
     - 7.2 us
     - 25.0 uA
     - 38.3 uA
     - 20 us
   * - fast_hot
     - 2.6 us
     - 25.1 uA
     - 68.8 uA
     - 13 us

``bias_good`` stays below 0.19 V during the ramp. It rises before the filtered lines have settled, so a user that needs settled lines must add its own delay. With the first-cut servo, which does not use ``bias_good``, the ``servo`` bench is unchanged at typical (55.8 deg at 1 nA, 82.5 deg at 1 uA, signoff), and the ``dc`` bench reaches ready with vd at 0.660 V (signoff, typical).

Budget of the track mode
~~~~~~~~~~~~~~~~~~~~~~~~

With C2 near 0.5 pF (10 kOhm) and 0.3 pF (100 kOhm), a proportional gain near 30 nS puts the crossover at 8 to 16 kHz, and a zero at a quarter of it needs an integral gain of 4e-4 to 6e-4 A/(V s). A V-to-I stage that covers 1.1 uA over the state's usable swing of 0.3 to 0.5 V has 2 to 4 uS. A drive branch of at least 10 nA gives an integrator transconductance of at least (gm/ID) times 10 nA, which is 70 to 130 nS for the long pairs that fit in 1.2 V. A single state would therefore need 230 pF to more than 1 nF. Input attenuation avoids the capacitor but widens the window at vd by the same factor, so the servo was split into a fine state with a V-to-I of 0.17 to 0.29 uS (30 to 40 pF) and a coarse state with the full range (25 to 50 pF). A slow desaturation pair moves the coarse state so that the fine state stays centred.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

Long NMOS copies carried almost nothing. Wait sinks of W1 L40 and a desaturation tail of W1 L50 on the gate of a W1 L2 diode carried far below their W/L ratio, because these NMOS devices have a much lower threshold at short length. One wait node hung at 0.45 V (harness). Every NMOS copy was given the length of its diode, and a separate 21 to 33 nA reference line fed the small sinks.

Nodes held only by off switches broke the operating point. The plates of the start-up capacitors in the input sink and a floating proportional plate on the coarse state were connected to the rest of the circuit only through off MOS switches. The off device's current saturates after a few Ut, so Newton could not pull these nodes back. With the start-up network removed, the first-cut servo converged again (harness). PMOS and NMOS park devices that hold both plates once ``ready`` is high fixed it.

A turned and cascoded output stage of the desaturation pair made the operating point search fail, while an ideal transconductor in its place converged (harness). A plain current-mirror load driving the coarse state converged. Later, with a shorter pair, its output device ran at 0.12 V of drain-source voltage with the coarse state at 0.70 V, because its inputs sat at 0.83 V and its tail at 0.58 V, and the pair pushed the wrong way (harness). NMOS followers in front of the pair lower the tail by one Vgs.

Single-finger cascodes under the 13 and 14 unit comparator copies squeezed the copies into triode and moved the window by more than its width. Each cascode now needs one W4 L1 finger per copied unit. A PMOS cascode on the coarse copy with its gate on ``bias_bleed`` (0.345 V at typical) left the coarse state no headroom above 0.7 V, which is where Mdc sits at low current.

Gate leakage near 10 pA/um2 is large on these nodes. On a W1 L100 desaturation pair behind a 900 kOhm divider it amounts to about 1 mV at the divider, which is 30 to 100 mV at the fine state (estimate). The pair was shortened to L10 and the divider lowered to 300 kOhm.

Mode logic and the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first second-cut servo selected the mode with a window on the servo's own pair, a 10 us wait, a ready latch, a second wait and threshold hysteresis. Acquire mode switched eight-unit copies onto the coarse state at their gates and held the fine state at its centre. Every variant with this logic failed the operating point (gmin and source stepping), and ngspice then fell back to its 10 us transient operating point, which leaves the circuit in the middle of its start-up. The same analog part converged with the logic replaced by sources in either mode (harness), and in one version also with the logic present but not connected to the analog part. Later versions of the analog part failed even with sources, so its convergence is fragile in itself. Cascoding the copies so that both modes balance at the same error, a loose tie of the fine state to its centre and removing the tail switching did not help. The likely cause is that the latch and the hysteresis put folds into the path of the homotopy while the analog part jumps between two sets of equations.

A second scheme had no mode logic in the loop. The excess current of the two window comparators drove the coarse state directly, so the gain rose smoothly outside the window, and only ``ready`` was latched. Its operating point converged at typical, and at 1 nA the servo margin was 74 deg at 8.2 kHz (100 kOhm) and 61 deg at 6.1 kHz (10 kOhm), with the fine state 0.13 V below its centre (harness). The scheme was not usable for three reasons. Low-threshold NMOS rectifiers conduct 2 to 6 nA near zero volts, which pushed the fine state to a rail through the weak desaturation path. Rectifiers that were really off made the operating point fail again. The comparison nodes carry tens of fF at nA currents, so the boost answered only after several microseconds, and the start-up became a limit cycle between the two sides (harness).

A four-device keep-alive stack (W1 L100, 21 to 33 nA) in place of the W0.15 keep-alive device of the first cut stopped the first-cut start-up at typical (vd 0.055 V and ready low at 200 us, signoff ``dc``), so it was reverted.

What the second cut left
~~~~~~~~~~~~~~~~~~~~~~~~

Neither second-cut servo started up within the count of runs. The third cut below keeps every servo node on a conducting path, and its mode logic only selects currents, so it settles in transient. The operating-point search still fails on it, which the benches handle (see "Operating point from power-up").

DC servo, third cut
-------------------

The servo in ``tia_servo`` integrates the error of ``vd`` against ``bias_vd`` on one pair in both modes. Acquire mode raises that pair's tail current and lowers its input attenuation, and track mode runs the same pair at its small tail. Both modes therefore settle at the same null, and a mode change leaves ``vd`` in place. A separate pair that sees ``vd`` unattenuated only decides the window. The figures in this section come from harness runs on the schematic unless a row names a signoff run.

.. list-table::
   :header-rows: 1

   * - Part
     - Track mode
     - Acquire mode
   * - Input attenuation (divider from ``vd`` to ``bias_vd``)
     - 20
     - 5 (an NMOS switch shorts the upper 375 kOhm)
   * - Integrating pair tail (W40 L10 NMOS pair)
     - 100 nA at 100 kOhm, 300 nA at 10 kOhm
     - 12 uA more, from its own reference line
   * - Integrator output
     - a quarter of the a side, against a sink of an eighth of the tail
     - the same copy, against an eighth of the acquire tail as well
   * - Proportional path
     - a second pair behind its own divider of 20, 50 nA (150 nA at 10 kOhm) into the Mdc diode
     - Rz (120 kOhm) in series with the 180 pF state capacitor, and the same pair
   * - Converter
     - PMOS W4 L2 with 150 kOhm from vdd, into the Mdc diode
     - same
   * - Window
     - leave at 100 mV from the detector pair's null
     - enter at 50 mV

The sinks are copies of the tail's own reference, built from the same four-unit stacks of W1 L20 devices as the tail, so they take back an eighth of the tail at every corner. A mirror of the pair's other side would have done the same job, but these NMOS devices are close to zero threshold at fast_hot, and at tens of nA such a mirror sits at 38 mV of drain voltage and does not mirror (harness). Every tail and sink stack has a cascode whose gate line puts the stack's top at the unit line's level, so the stacks see the same drain voltage whatever the state's level. The copy into the state has no cascode, so that the state can sit 0.2 V below vdd. The 10 kOhm stacks of the tail and the sinks are switched in at their sources by split switches. The acquire tail and its sink are faded together by ramping their common reference line down, and only then are their split switches opened. Each split switch has its midpoint pulled to vdd when off, which puts the inner device at a negative Vgs, because an off NMOS device of W1 L10 leaks 2.2 nA at ff and 85 C.

Start-up runs in this order:

1. While ``bias_good`` is low, a replica of the converter at 400 times its width presets the state to the level where Mdc carries about half the keep-alive current, and ``ready`` is held reset.
2. The servo acquires with the follower gate held at ``vgref`` through the start-up short, which is now a switch with 600 kOhm of rppd in series. The short closes the main loop through CC near 2 kHz, so the acquire loop, which crosses near 60 to 200 kHz, sees the normal plant.
3. After ``vd`` has stayed in the window for about 25 us, ``ready`` is set and the short opens. The acquire loop keeps ``vd`` in place while the follower gate settles.
4. After another 35 to 70 us in the window, track mode starts. This wait lets the acquire loop's slow tail through Rz (about 22 us) die out, so that Rz carries no current when the acquire gain goes. The acquire currents then fall by e every 7 to 8 us, and the split switches open 120 to 190 us after the change.

A range change, an overload or a DC step that takes ``vd`` out of the 100 mV window returns the servo to acquire mode. ``ready`` stays set.

Loop margins
~~~~~~~~~~~~

Track mode was measured by ``servo`` and ``servo10k`` in the ``signoff run`` of ``.ci/run`` on a fresh clone of this release (schematic). Acquire mode was measured with the modes forced by sources in a copy of the servo, with the loop broken at Mdc's gate (harness, typical).

.. list-table::
   :header-rows: 1

   * - Mode
     - 100 kOhm
     - 10 kOhm
   * - Track, 1 nA, typical
     - 81.5 deg at 13.8 kHz
     - 82.1 deg at 13.0 kHz
   * - Track, every corner and both currents
     - at least 78.9 deg (slow_cold, 1 uA)
     - at least 79.5 deg (slow_cold, 1 uA)
   * - Acquire, start-up short closed, 1 nA
     - 54.9 deg at 227 kHz
     - 60.7 deg at 113 kHz
   * - Acquire, short open, 1 uA
     - 47.0 deg at 613 kHz
     - 66.5 deg at 247 kHz

From the sizes, the integral gain in track mode is about 6e-4 A/(V s) at 100 kOhm, with the zero near a third of the crossover. In acquire mode it is about 0.1 A/(V s) at small errors, five times the plan's value, and the state slews at up to 1.5 uA into 180 pF. The acquire rows of the table were measured before the proportional pair got a divider of its own. In acquire mode that pair then saw the error attenuated by 5, and it now sees it attenuated by 20 in both modes, so its gain in acquire mode is a quarter of the one measured. The acquire margins have not been measured again since.

Branch currents
~~~~~~~~~~~~~~~

Every biased branch of the servo, 10 kOhm range, track mode, 1 nA, after 300 us of power-up (harness). Branches that only carry current in acquire mode, during the preset, during the fade to track mode, or in the logic are left out.

.. list-table::
   :header-rows: 1

   * - Branch
     - typical (nA)
     - fast_hot (nA)
     - slow_cold (nA)
   * - reference from the filtered bleed line
     - 2952.5
     - 3934.1
     - 2235.5
   * - unit feed to the PMOS unit line
     - 507.2
     - 676.5
     - 381.7
   * - NMOS unit line
     - 50.9
     - 67.8
     - 38.3
   * - cascode line of the stacks
     - 50.8
     - 67.8
     - 38.2
   * - integrating pair tail (8 stacks)
     - 98.9
     - 132.1
     - 73.0
   * - integrating pair tail, 10 kOhm part (16 stacks)
     - 197.1
     - 263.1
     - 145.5
   * - integrating pair, a side
     - 146.4
     - 196.7
     - 110.8
   * - integrating pair, b side
     - 149.6
     - 198.5
     - 113.0
   * - copy into the state
     - 36.6
     - 49.2
     - 27.7
   * - sink from the state (one stack)
     - 12.4
     - 16.5
     - 9.1
   * - sink from the state, 10 kOhm part (each of two stacks)
     - 12.3
     - 16.5
     - 9.1
   * - proportional pair tail
     - 54.5
     - 71.8
     - 40.6
   * - proportional pair tail, 10 kOhm part
     - 108.9
     - 143.6
     - 81.2
   * - proportional pair, a side
     - 80.8
     - 107.1
     - 60.3
   * - proportional pair, b side
     - 82.6
     - 108.1
     - 61.5
   * - proportional copy into the Mdc diode
     - 49.9
     - 65.5
     - 37.1
   * - proportional sink from the Mdc diode
     - 51.5
     - 71.0
     - 38.0
   * - detector pair tail
     - 432.4
     - 571.9
     - 321.1
   * - detector pair, a side
     - 170.4
     - 260.2
     - 130.1
   * - detector pair, b side
     - 262.1
     - 311.7
     - 191.0
   * - window comparator, high side, sink
     - 49.2
     - 77.7
     - 36.5
   * - window comparator, low side, sink
     - 73.2
     - 91.3
     - 52.3
   * - window comparator, high side, wide sink
     - 124.9
     - 192.2
     - 95.9
   * - window comparator, low side, wide sink
     - 194.6
     - 231.2
     - 142.3
   * - level follower of the acquire sink cascode
     - 101.2
     - 135.1
     - 75.9
   * - converter
     - 94.7
     - 132.3
     - 68.9
   * - Mdc diode
     - 93.1
     - 126.7
     - 68.0
   * - Mdc
     - 98.0
     - 132.3
     - 72.3
   * - keep-alive source
     - 101.6
     - 135.5
     - 76.4

The sinks from the state carry 9.1 nA at slow_cold, below the 10 nA rule, and stand in ``signoff/pending``.

Track-mode null
~~~~~~~~~~~~~~~

The track-mode null is the level of ``vd`` at which the integrator puts no net current into the state. The harness held the state where the converter carries 0.1, 0.3 and 1.1 uA (about 0, 0.2 and 1 uA of photocurrent), forced track mode and swept ``vd`` slowly past ``bias_vd``, with the bias block in place (schematic, no mismatch). The same runs give the levels of ``vd`` at which the window detector leaves the window. Figures are in mV from ``bias_vd``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kOhm, at 0.1, 0.3 and 1.1 uA
     - 100 kOhm, at 0.1, 0.3 and 1.1 uA
     - Window exit, above and below
   * - ``typical``
     - +1.9, +0.1, -3.6
     - +2.6, +1.2, -1.9
     - +104, -90
   * - ``slow_cold``
     - +1.5, +0.1, -3.1
     - +2.5, +1.5, -1.0
     - +88, -74
   * - ``slow_hot``
     - +2.0, -0.7, -6.1
     - +1.0, -2.0, -8.4
     - +124, -107
   * - ``fast_cold``
     - +1.5, -0.3, -3.9
     - +2.1, +0.7, -2.3
     - +88, -76
   * - ``fast_hot``
     - +3.3, -0.3, -6.4
     - +1.3, -2.7, -10.1
     - +126, -111

The null lies within 11 mV of ``bias_vd`` everywhere, against exit levels of 74 to 126 mV. It moves most at 85 C with much photocurrent, where the junction and gate leakage of the preset switch into the state grows with its reverse voltage. Under mismatch at typical (16 samples of the same harness, 100 kOhm, at 0.1 uA) the null spread over -31 to +33 mV. The window detector's own offset is about 1.5 mV. The ``hold`` bench checks the whole loop, from power-up, at every corner and on eight mismatch samples in each range.

Failures on the way
~~~~~~~~~~~~~~~~~~~

Each of these was met in harness runs and fixed as described.

* A hard start-up short of about 10 kOhm closed the main loop through CC near 120 kHz, right where the servo crosses, and the servo's margin with the short fell to -7 deg. A resistive short moves that corner below the servo's band. At 200 kOhm the acquire loop kept only 5 to 16 deg, so 600 kOhm was kept, with Rz raised until the margin was above 50 deg.
* A fixed proportional copy from the integrating pair carried its own copy offset of about 30 nA, which the integrator absorbed in acquire mode and had to give back after the fade. The change to track mode kicked ``vd`` by 200 mV and the servo cycled between its modes. Rz gives the proportional gain instead, and its drop is zero at the null.
* With separate acquire and track pairs, the two nulls were up to 115 mV apart, so the loop never entered its window on some runs. Both modes now use one pair.
* The acquire sink ran at 0.8 V of drain voltage against 0.4 V for the acquire tail, and even at L = 20 um that gave 10 % more current and a null 250 mV away. Its cascode now copies the tail node's level.
* The state's preset switch, a W4 L0.5 NMOS, leaked 1 nA at typical, which moved the track null by 150 mV. The preset switches are PMOS, split, with the midpoint held at vss.
* The pull-ups of the split switches came on while the faded switches still conducted and drove current from vdd into the state. A low-threshold inverter now turns them on only below 0.25 V of the fade signal.
* The first converter, an NMOS at W4 L1, could not be turned fully off at fast_hot, and at slow_hot it could not reach 1.1 uA. The PMOS converter at W4 L2 with 150 kOhm spans 40 nA to over 1.3 uA.
* The keep-alive source of 50 nA was smaller than what leaks out of ``in`` at fast_hot, so ``vd`` sat above its window with Mdc off. The keep-alive source is two W1 L20 units, about 100 nA.

Servo cycled between its modes at 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot and slow_hot in the 100 kOhm range, and in mismatch sample 2 at typical, the servo never stayed in track mode. ``vd`` walked out of the window in track mode, acquire mode brought it back, and the cycle repeated every 26 to 37 us for as long as the part was powered (``hold``, 38 and 27 exits from 0.5 to 1.5 ms, ``vd`` up to 243 mV from ``bias_vd``). The ``dc`` bench had not shown it, because it runs the 10 kOhm range for 300 us. There were two causes, and each alone was enough.

The first was the track-mode null. The track pair sees a twentieth of the error, so a 1 % imbalance between the copy into the state and its sink moves the null by about 15 mV at ``vd``. At fast_hot in the 100 kOhm range the off range switches leaked 26 nA into the tail and 5 nA out of the state, which put the null at +168 mV against an exit level of +126 mV (harness). At every corner the plain sink stacks passed about 3 % more current at the state's top than at its bottom, and the copy's cascode ran out of room at the top, which together moved the null by 20 to 45 mV over the converter's range. The preset switch's junction and gate leakage into the state added up to 18 mV at 85 C. The range switches are now split with their midpoints pulled to vdd, every stack has a cascode to one level, the copy has no cascode, and the preset's outer switch is a fifth as wide (see "Track-mode null").

The second was the change to track mode, which moved the current into Mdc by a few nA. In the 100 kOhm range such a step ramps ``vsb`` and ``vd`` through C2b at several mV/us, and the track loop takes back only about 1 nA for 70 mV of error, so ``vd`` left the window again or took milliseconds to return. Four things gave the step. The proportional pair's attenuation changed from 5 to 20 with the mode, so its share of any acquire-mode error vanished. Rz still carried the acquire loop's slow tail 8 us after ``ready``. The diode drained the acquire line only as 1/t, so the split switches opened while the tail still carried 1.2 uA, starved it against its sink and pulled 55 nA out of the state. And as the acquire tail fades, the a-side load's gate rises by about 0.3 V, and the copy carries that gate charge into the state while the sink follows its line at once. The proportional pair now has its own divider of 20, track mode waits 35 to 70 us after ``ready``, a unit sink ramps the acquire line down with 20 pF added to it, the acquire switches are sized in the ratio of their currents, and a second unit sink opens them slowly.

The attempts, each judged at fast_hot and slow_hot in the 100 kOhm range from a 1.5 ms power-up (harness, schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Null mended alone (split switches, cascodes, preset switch)
     - harness null within 10 mV, but still 37 and 27 exits
   * - Acquire line pulled to vss at once
     - about 5 cycles during start-up, then ``vd`` at -29 and -60 mV at 0.5 ms, after pulses of about 160 nA of gate charge into the state
   * - Line ramped by a 0.4 uA sink, switches on a 30 us ramp (fast_hot only)
     - 2 cycles during start-up, then -100 to -175 mV after each entry
   * - Track mode 35 to 70 us after ``ready`` (fast_hot only)
     - one entry, -115 mV after it
   * - Switches in the ratio of their currents, a one-unit ramp
     - -82 and -103 mV
   * - Own divider for the proportional pair
     - -73 and -79 mV
   * - Half the acquire tail taken back out of the a-side load
     - the load's copy lacked drain room at fast_hot, and the acquire null sat 66 mV or more below ``bias_vd``, so ``ready`` was never set, and the change was dropped
   * - 20 pF on the acquire line, switches on a unit-sink ramp
     - -45 and -37 mV after the entry, within 14 mV from 0.5 to 1.5 ms at all ten corner runs

Operating point from power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's operating-point search (gmin stepping, source stepping and its short transient fallback) does not find the run state of this servo at any corner. Nodesets on the logic nodes, on ``vd`` and on the state did not help, and neither did a shunt resistance on every node. With a failed search the AC benches read 25 to 51 dBOhm. The op benches (``ac10k``, ``ac100k``, ``noise100k``, ``loop10k``, ``loop100k``, ``servo``, ``servo10k``) therefore set ``optran 0 0 0 200n 300u 0`` with ``trtol=1``, so that each operating point is the end of a 300 us transient from zero with the supplies on. That is the state the amplifier reaches by its own power-up, not one picked by the solver. With the default trtol a 50 ns step failed with "timestep too small" at some corners; trtol=1 shrinks the steps where the mode logic switches, as in the ``hold`` bench. At typical the 200 ns steps gave the same operating points as 20 ns steps within 0.01 mV of ``vd`` and took a third to a quarter of the time (``signoff sim``, one bench at a time). A supply ramp inside the transient left the circuit in mid start-up, so it is not used. ``benches/power_up.spice`` holds this step control for the op benches, ``dc`` and ``hold``. Each operating point costs about 12 to 20 s, and a bench pays for it more than once: ``op`` runs the transient, and so does each ``ac`` or ``noise`` analysis after it (two runs in ``ac10k``, three in ``servo``). Starting a second operating point by Newton from the first one's solution (``optran 1 0 0``) did not converge, and its transient fallback stopped with "timestep too small" (``ac10k`` at typical, harness), so the repeat stays.

Pulse figure at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With C1a at 1.03 pF a unit, the 10 kOhm pulses of ``pulse`` read +1.01 dB at slow_cold and +1.11 dB at slow_hot against 10 kOhm, although ``ac10k`` gave 80.84 and 80.95 dBOhm there (signoff run). The pulse figure sits about 0.15 dB above the AC figure at those corners, and the R2 span leaves no room for it. C1a was lowered to 1.01 pF a unit, which moves the 10 kOhm range down by about 0.16 dB.

Corners on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

With the servo that holds track mode and the reworked paths, the ``signoff run`` of ``.ci/run`` on a fresh clone of this release met ``zt_10k``, ``zt_100k``, ``bw_10k``, ``bw_100k``, ``ripple_100k``, ``noise_100k``, ``overshoot_10k``, ``settling_10k``, ``function``, ``stability_10k``, ``stability_100k``, ``stability_servo``, ``stability_servo_10k``, ``lf_peak_100k`` and the four ``hold`` rows at all five corners, and both mismatch rows (79.86 to 80.03 dBOhm and 99.93 to 100.17 dBOhm). ``function`` reads 0.14 dB at typical and 0.79 to 0.96 dB at the other corners (slow_hot the largest). The rows that stay open are listed in ``signoff/pending`` with their figures. The ss corners show a broad peak of about 6 dB between 1 and 30 kHz in the 10 kOhm range; its cause is given below. At slow_cold ``linear10k`` and ``linear100k`` give no value, because they start their sine at its peak after 300 us and ngspice's SIN source holds that peak (15 uA and 1.5 uA) as DC before its delay, beyond the servo's 1 uA range. With the source held at zero until the sine starts and the input set for a 0.3 Vpp output (a run outside CI, schematic), the amplifier keeps its operating point at slow_cold in both ranges, and the 10 kOhm output at 37.5 MHz departs from a fitted sine by more than 1 % of 0.3 V, so ``linearity_10k`` fails there. ``linearity_100k`` has no valid figure until the deck is corrected, and the swing table of the plan has not been measured at slow_cold.

Low-frequency peak at the ss corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The peak comes from the output resistance Ro of the follower current sources at the capacitor nodes, not from the servo. Every current that Ro draws at ``vsa`` ends in M2a and R2, so the 10 kOhm range reads

::

   Zt = R2 (1 + C1a/C2a) + R2 / (s C2a Ro)

The second term is a boost that rises below 1/(2 pi Ro (C1a + C2a)). The harness ran ``ac10k`` at slow_cold and typical with the node levels printed after the 300 us optran (schematic). At slow_cold M5a has 0.179 V of Vds against 0.154 V of Vdsat (gds 102 uS), and M5Ca has gm 5.9 mS and gds 115 uS, so Ro is about 0.5 MOhm and the corner about 32 kHz. The response reads 83.3 dBOhm at 31.6 kHz and 87.4 dBOhm at 3 kHz against 80.7 dBOhm mid-band. At typical Ro is about 1.2 MOhm and the boost is +0.6 dB at 31.6 kHz. The servo was checked in the same runs from the AC current of Mdc: its loop crosses near 10 kHz with 83 deg of margin at both corners, and its sensitivity peaks at +0.3 dB, so it adds almost nothing to the peak.

The 21 dB peak that the 100 kOhm range showed at slow_hot came from the servo's cycle between its modes (see "Servo cycled between its modes at 85 C"). The operating point after 300 us caught ``vd`` 180 mV above ``bias_vd``, the follower gate followed it through CC to 0.393 V, and M5Cb was in triode. With the servo in track mode, slow_hot reads 100.88 dBOhm and 0.66 dB below 100 kHz (``signoff sim`` of ``ac100k``).

As a budget, with the servo's sensitivity as it is, each source needs Ro above about 3 MOhm at every corner for ``lf_peak_10k`` and ``ripple_10k``, with the full-scale swing at ``vsa`` (about +-65 mV at 37.5 MHz) still inside the cascode's saturation window at slow_cold. A gain-boosted cascode, whose booster only has to work below a few MHz, is the expected fix. It is not built yet, and these rows stay in ``signoff/pending``.

Pulse after the range change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the earlier servo, the first 100 kOhm pulse of ``pulse`` at fast_cold, 20 us after the range change, read -1.006 dB against -0.82 dB for the later ones, and ``function`` missed by that transient. With the servo that holds track mode, ``pulse`` reads at most 0.96 dB (slow_hot) over the five corners (``signoff sim``, schematic).

Splitting the core moved an operating point
-------------------------------------------

When the core was split into the amplifier, the servo and the input sink, the keep-alive source and the detector tails were first connected to the unfiltered bleed line instead of the filtered one. The DC levels are the same, but the operating-point search of mismatch sample 7 of ``ac100k`` then fell back to ngspice's transient solution and read 42.2 dBOhm (CI ``signoff run``, schematic). The amplifier now exports the filtered line, as the first cut had it, and the 16 samples read 100.03 to 100.14 dBOhm (``signoff sim`` of ``ac100k`` at typical). The first-cut servo stays this sensitive to its operating-point search until it is replaced.
