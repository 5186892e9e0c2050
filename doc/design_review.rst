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
