Design review
=============

The plan was reviewed before design work began, and the faults below were reported with a failing case each. The table gives the fix as built in the first cut, the bench that covers it and that bench's result. Results come from the schematic, in the ``signoff run`` of the first cut at every locked corner, in ``signoff sim`` runs of ``dc`` and ``dcmax`` at every corner, or in harness decks where noted. A result marked open is not met yet and is listed in ``signoff/pending`` where it belongs to a locked row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 12 40

   * - #
     - Failing case
     - Fix as built
     - Covered by
     - Result
   * - R1
     - A 0.4 mA follower has gm above 11 mS, its pole lands near 45 MHz and the 10 kOhm loop crosses near 1 GHz with 22 to 34 deg.
     - Two follower paths selected by their sources at vdd, RSb only in the 100 kOhm path, Ccomp of 0.73 pF at vd in the 10 kOhm range.
     - ``loop10k``, ``loop100k``, ``step10k``
     - Typical: 58 deg (0.4 pF) and 70 deg (1.0 pF) at 10 kOhm, 55 and 61 deg at 100 kOhm. slow_hot and fast_cold hold 55 deg or more. Overshoot 9.5 % at 0.4 pF and 6.7 % at 0.7 pF. slow_cold and fast_hot are open.
   * - R2
     - M3 carrying 1.3 mA needs 0.5 to 1.3 mm of width and puts 0.45 pF on vd.
     - A PMOS bleed source (22 P1 units) feeds M1's drain. R1 carries only 0.1 mA, M3 is not used, and the cascode is regulated.
     - ``loop10k``, ``noise100k``
     - Own capacitance at vd 0.16 pF (harness), G1 of 75, noise 0.41 pA/rtHz at typical.
   * - R3
     - NMOS switches at the input lose their gate drive at slow_cold and drop the 10 kOhm range.
     - No switch touches the input. Follower sources switch at vdd and Ccomp's switch sits at vss.
     - ``ac10k`` at slow_cold and slow_hot
     - slow_hot 81.1 dBOhm. slow_cold 39 dBOhm, because the servo loses vd there (open), not because of a switch.
   * - R4
     - The transimpedance budget did not close with rppd's spread.
     - Each range is centred at typical (80.2 and 100.1 dBOhm).
     - ``ac10k``, ``ac100k`` at every corner, mismatch rows
     - slow_hot 81.1 and 101.0 dBOhm, fast_cold 79.2 and 99.0 dBOhm, 16 mismatch samples within 80.16 to 80.28 and 99.53 to 100.14 dBOhm. The passive crossing run is not done yet.
   * - R5
     - C_in near 1.8 pF drops the 100 kOhm bandwidth to about 34 MHz at slow_hot.
     - M1 of 120 um adds about 0.15 pF. C2b of 0.3 pF and RSb of 0.9 kOhm set the loop.
     - ``ac100k`` at slow_cold and slow_hot
     - 42.3 MHz at typical, 38.6 MHz at slow_cold and 35.8 MHz at slow_hot (open).
   * - R6
     - A buffer at 1 mA leaves out near 1.05 V and clips the top of the swing.
     - Mb runs in weak inversion at 0.2 mA in its own well.
     - ``dc``, ``linear10k``, ``linear100k`` at slow_cold
     - out at 0.650 V at typical. The slow_cold linearity runs do not reach 0.3 Vpp because the servo loses vd (open).
   * - R7
     - A large input switch dumps about 250 fC into the input at a range change.
     - No switch at the input. Source switches have slowed gates.
     - ``pulse``
     - Typical: 0.28 dB worst pulse error, with the range change at 200 us and the 100 kOhm pulses from 20 us later. Other corners miss (open).
   * - R8
     - Pseudo-resistors held off at power-up take milliseconds to settle at slow_cold.
     - M22 is shorted until the core reports vd inside its window.
     - ``dc`` (``settle_us``)
     - Not settled within 1 mV at 200 us at any corner (open). Typical: ready, vd 9 mV and vg 80 mV above target while M22 relaxes. slow_hot and fast_hot: ready, vd 87 and 264 mV above ``bias_vd``. slow_cold: the servo leaves vd at 0.02 V. fast_cold: vd at 0.93 V, not ready.
   * - R9
     - 40 nA of DC photocurrent moves vd out of its window.
     - A servo drives Mdc through a mirror and holds vd at ``bias_vd``.
     - ``dcmax``, ``servo``
     - In steady state at typical vd stays within 0.4 mV of its target at 1 uA (``servo`` operating point). From power-up with 1 uA present, ``dcmax`` leaves ``in`` near 2 V and vd near 0.01 V at 200 us at every corner, because the slow integrator cannot build the sink current in time (open).
   * - R10
     - ``tia_feedback`` had no ``bias_in`` port.
     - No switch and no bias level at the input.
     - ``tia_feedback`` netlist
     - The port list is ``vdd vss in vsa vsb``.
   * - R11
     - A PMOS bypass of RS loses its drive at slow_cold and distorts the 10 kOhm output by 2.7 %.
     - No switch in the signal path, two follower paths.
     - ``linear10k`` at slow_cold
     - Not judged yet, because the slow_cold output does not reach 0.3 Vpp (open).
   * - R12
     - With the servo only able to turn Mdc off, ``in`` rises over 45 us and vg recovers over milliseconds.
     - A window detector holds Mdc off while vd is high and keeps M22 shorted until vd is inside the window.
     - ``dc``, ``pulse``
     - Typical: ready about 60 us after the ramp, vd within 20 mV at 150 us (harness), and the pulse bench works from power-up. The corners do not settle (R8, open).
   * - R13
     - The servo's loop gain follows gm(Mdc) and no setting holds 45 deg over the DC range.
     - Mdc copies a diode fed by a degenerated V-to-I stage, so gm(Mdc) drops out of the loop gain. CC of 12 pF moves the coupling corner to about 0.3 kHz.
     - ``servo`` at 1 nA and 1 uA
     - Typical 56 and 82 deg, slow_hot 68 and 96 deg, slow_cold 70 deg at 1 nA. fast_cold 32 deg at 1 nA, and no crossing at slow_cold 1 uA, fast_cold 1 uA and fast_hot (open).
   * - R14
     - At fast_cold with 0.4 pF the 10 kOhm loop overshoots by about 10.6 %.
     - Ccomp sets the 10 kOhm crossover near 126 MHz, with the follower pole near 300 MHz.
     - ``step10k`` at fast_cold, 0.4 pF
     - No valid step at fast_cold with 0.4 pF (0.38 mV output step, the amplifier is not settled at 150 us). 5.7 % at 0.7 pF and 6.5 % at 1.0 pF, loop margin 60 deg at 0.4 pF. Open.
   * - R15
     - With a plain current bias, gm1 falls about 14 % from cold to hot.
     - M1's current comes from a constant-gm generator on an M1 replica and an rppd resistor.
     - ``ac10k``, ``ac100k`` at every corner
     - gm x R of the replica holds within -3.2 % and +2.4 % of typical (bias bench). The transimpedance at the corners is in R4.

Review of the first cut and of the third revision
-------------------------------------------------

The first cut was reviewed at its landing by reading its netlists and running its benches at the failing corners (R16 to R24), and the third revision of the plan that answers those faults was reviewed once more by reading and hand calculation (R25 to R29). A second review of the plan added four cases (S1 to S4). This release holds the third-cut servo with its latched start-up and the reworked signal paths (``doc/design_notes.rst``, "DC servo, third cut" and "Signal path rework"). Results come from the ``signoff run`` of ``.ci/run`` on a fresh clone of this release, on the schematic, at the locked corners, unless they name a harness run. The branch currents of R16 come from a harness run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 12 40

   * - #
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R16
     - The servo integrates on 1 to 60 pA, which a narrow mirror device's leakage swamps at 85 C. The integrator node is pinned and the 10 kOhm range reads 30 dBOhm.
     - Every servo branch at least 10 nA, no servo DC-path device narrower than 1 um.
     - ``dc``, ``ac10k``, ``ac100k`` at slow_hot and fast_hot
     - Fixed for the locked rows at 85 C: fast_hot reads 79.10 dBOhm (10 kOhm) and 99.13 dBOhm (100 kOhm). The servo's smallest branch is 12.4 nA at typical and 16.5 nA at fast_hot, but 9.1 nA at slow_cold, which stays listed.
   * - R17
     - The servo's V-to-I zero is a difference of two currents trimmed at typical. At slow_cold Mdc is starved, ``in`` climbs and vd falls to 16 mV.
     - A bias current is taken back out by a matched copy of the same reference, and the integrator state is clamped.
     - ``dc`` at slow_cold
     - Fixed. The sinks are copies of the tail's own reference, and the state is preset and bounded by its copy and sink. ``dc`` at slow_cold sets ``ready`` 113 us after the ramp.
   * - R18
     - The window detector forces Mdc off and the start-up short follows it, which makes a relaxation oscillator at the fast corners, keeps the short on at slow_cold and treats an overload as a power-up.
     - The detector only selects the servo's mode, and ``ready`` is latched.
     - ``dc`` at every corner, ``overload``
     - Fixed in the circuit: the detector only selects the mode, and ``ready`` is latched. ``overload`` still recovers too slowly (9.6 us at fast_hot and 51 us to beyond the 150 us run elsewhere at 100 kOhm, 41 us at fast_hot and beyond the run elsewhere at 10 kOhm) and ``in`` reaches 1.73 to 1.81 V at 10 kOhm, so those rows stay open.
   * - R19
     - A DC photocurrent ramp of 2 nA/us loses vd near 10 nA for good.
     - Acquire mode with about a hundred times the track integral gain.
     - ``dcstep``
     - Partly. ``dcstep`` recovers in 14 to 19 us at slow_cold and the fast corners, but 79 us at typical and 99 us at slow_hot.
   * - R20
     - The servo loop peaks 13.8 dB above mid-band at 4 kHz in the 10 kOhm range.
     - Track-mode crossover 5 to 20 kHz with its zero near a quarter of it, and a project row on the peak.
     - ``ac10k``, ``ac100k`` (``lf_peak_db``), ``servo10k``
     - Open at the ss corners. ``lf_peak_10k`` reads 0.61 dB at typical and at most 0.60 dB at the fast corners, but 6.6 dB at slow_cold and 5.1 dB at slow_hot. ``lf_peak_100k`` is at most 0.80 dB at every corner. ``stability_servo_10k`` holds 79.5 deg or more in all ten runs.
   * - R21
     - R2 (C1a + C2a) of 1.66 ns needs 0.77 Vpp at vsa for a 0.3 Vpp output at 37.5 MHz.
     - R2 (C1a + C2a) near 10.8 ns.
     - ``linear10k`` at slow_cold
     - Open. The reworked path is in the cells. ``linear10k`` feeds the sine's 15 uA peak as DC through power-up and gives no value at slow_cold. With that source held at zero until the sine starts (outside CI), ``linearity_10k`` fails at slow_cold. Rework with an ideal servo, harness: 1.54 %.
   * - R22
     - RSb of 0.9 kOhm makes vsb' swing 0.46 Vpp at full scale.
     - RSb of 0.5 kOhm with 5.5 pF across it.
     - ``linear100k`` at slow_cold
     - Open. ``linear100k`` feeds the sine's 1.5 uA peak as DC through power-up, beyond the servo's 1 uA range, so ``linearity_100k`` has no valid figure at slow_cold yet. Rework with an ideal servo, harness: 0.79 %.
   * - R23
     - The follower sources' cascode gate line, held by a diode alone, gives the 10 kOhm step a 29 ns tail.
     - A local NMOS follower drives each path's cascode gate.
     - ``step10k``
     - Fixed. ``settling_10k`` is at most 16.0 ns and ``overshoot_10k`` at most 8.2 % over the 15 runs.
   * - R24
     - The step bench used 0.25 uA instead of the locked 0.5 uA.
     - ``step10k`` uses 0.5 uA.
     - ``step10k``
     - Fixed. With the reworked path the locked step gives 2.5 to 8.2 % overshoot and 7.3 to 16.0 ns settling.
   * - R25
     - Releasing M22's short at ``bias_good`` fixes CC's charge before the servo has moved vd, so vg ends 0.5 V high and decays over milliseconds.
     - ``ready`` latch, reset while ``bias_good`` is low, set once when the servo first brings vd into its window.
     - ``dc`` at every corner with 0, 1 nA and 1 uA, ``startup_mismatch``
     - Built. ``ready`` is set 44 to 102 us after the ramp with 0 and 1 nA and 91 to 169 us with 1 uA (``dc``). ``startup`` still reads 299 us, because nodes drift by more than 1 mV after the short opens.
   * - R26
     - Acquire mode with ten times both gains slews only about 1.8 nA/us, so 1 uA at power-up takes about 0.5 ms.
     - Acquire integral gain near 2e-2 A/(V s).
     - ``dc`` with 1 uA, ``dcstep``, ``servo``, ``servo10k``
     - Built, with an acquire integral gain near 0.1 A/(V s) and the attenuation lowered from 20 to 5 in acquire mode. With 1 uA the servo takes the current over at every corner, and ``ready`` is set 91 to 169 us after the ramp.
   * - R27
     - A mode change that carries the integrator over still steps the proportional current, and the track loop's answer leaves the window, so the modes cycle.
     - Bumpless change.
     - ``hold``, ``dcstep``, ``overload``, ``dc``
     - Fixed. Split range switches and cascoded stacks hold the track null within 11 mV of ``bias_vd``, and a fixed proportional divider, a later change and a slow fade make it bumpless. ``hold`` shows no exit at any corner or sample.
   * - R28
     - The idle 100 kOhm follower follows vg below its 10 kHz pole and returns its C1b current into R2, so the 10 kOhm range reads +1.6 dB at 100 kHz.
     - The idle follower's gate goes to vdd and its source and cascode gate are off, so it cannot conduct.
     - ``ac10k`` at fast_hot (``ripple_db``, ``lf_peak_db``)
     - Fixed at fast_hot: ``ripple_10k`` reads 0.59 dB and ``lf_peak_10k`` 0.54 dB there.
   * - R29
     - Follower a's pole is only 1.0 to 1.4 times the fast_cold crossover, so the step overshoots 11 to 16 % at 0.4 pF.
     - Follower a at 0.34 mA into 1.03 kOhm, with a zero from the resistor in series with Ccomp (the plan's sink beside R2 was measured as too nonlinear).
     - ``step10k`` and ``loop10k`` at fast_cold, 0.4 pF
     - Fixed. ``overshoot_10k`` at fast_cold with 0.4 pF is 5.7 %, and ``loop10k`` holds at least 60.3 deg over the corners.
   * - S1
     - Follower a at 1.2 mA in weak inversion is millimetres wide. Its gate left on vg in the 100 kOhm range would add over 1 pF to vd against a 0.35 pF budget, and its capacitance at vo adds a pole to the 10 kOhm range.
     - The idle follower's gate is switched off vg, and R2 C(vo) is counted in the 10 kOhm bandwidth.
     - ``ac100k``, ``loop100k``, ``ac10k``
     - Fixed. The idle follower's gate is switched off vg, and the 10 kOhm bandwidth is at least 187 MHz over the corners.
   * - S2
     - The transimpedance, bandwidth, ripple and noise rows must hold extracted, but each drawn block would be judged alone. A 0.1 pF wiring excess at vsa raises the 10 kOhm gain by 0.16 dB at slow_hot while every block passes on its own.
     - Every extracted row runs on the extracted core, follower and feedback netlists together.
     - the locked rows, once the three blocks are drawn
     - Not built yet (no block is drawn). Listed in ``signoff/pending``.
   * - S3
     - A servo offset of +4 mV against a comparator offset of -4 mV with a +-5 mV window never releases the start-up short, and 16 AC samples miss a 1 % failure.
     - Settling is detected at the servo's own input pair, the release is latched and reaches the follower through ``ready``.
     - ``startup_mismatch`` (``dc`` under 16 samples)
     - Still open, listed. Entry into track mode is decided by a detector pair centred on the null where acquire mode settles, and ``ready`` is latched and reaches the follower. ``dc`` under 16 samples at typical sets ``ready`` in every sample, but ``startup_mismatch`` reads 299 us because the nodes still drift after the release.
   * - S4
     - The core's 0.1 mA load cannot drive C(vd) at the 10 kOhm full-scale swing, so M4 cuts off in each cycle and vd slews.
     - M3 beside R1 for 0.2 mA of load at slow_cold, with the bleed cut to 19 units.
     - ``linear10k`` at slow_cold
     - Fixed in the circuit (M3 gives 0.2 mA of load at slow_cold), but ``linear10k`` at slow_cold gives no value yet, so the swing at full scale is not measured on the whole amplifier there.

Crossings
---------

The shortest benches of the blocks were run once outside CI at the crossings of the specification's ranges, by ``make crossings`` (``signoff run signoff/crossings.toml`` on the schematic of this release, with the first-cut servo and signal paths). The table gives each bench's figure at each crossing. Rows are listed in ``signoff/pending`` under ``crossings:spec``. Most misses are the first-cut servo losing vd, as at the locked corners, and are answered by the two-mode servo.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt 10k / 100k (dBOhm)
     - bw 10k / 100k (MHz)
     - ripple 10k / 100k (dB)
     - loop10k margin 0.4 / 1.0 pF (deg)
     - startup (us)
   * - ss, low-resistance passives, 1.14 V, -20 C
     - 36.3 / 40.9
     - 156.9 / 4.7
     - 0.16 / 0.61
     - 62.7 / 75.3
     - not settled in 300 us
   * - ff, 1.14 V, 85 C
     - 44.7 / 69.3
     - 781.8 / 220.9
     - 82.6 / 81.6
     - broken operating point
     - not settled
   * - ss, 1.26 V, -20 C
     - 81.19 / 100.88
     - 156.0 / 40.6
     - 1.12 / 1.42
     - 58.0 / 68.8
     - not settled
   * - tt, 1.2 V, -20 C
     - 80.25 / 99.99
     - 164.4 / 43.7
     - 1.12 / 1.34
     - 58.9 / 70.3
     - not settled
   * - tt, 1.2 V, 85 C
     - 44.0 / 68.0
     - 812.3 / 237.7
     - 87.7 / 85.3
     - broken operating point
     - not settled

At tt and 85 C the first-cut servo fails as at fast_hot, which agrees with the earlier finding that it holds only up to about 75 C on tt (R16). At ss with low-resistance passives it leaves vd at the supply. At ss with 1.26 V and at tt with -20 C the amplifier works, and only the ripple of the first-cut paths misses (1.12 to 1.42 dB), as at the locked corners.
