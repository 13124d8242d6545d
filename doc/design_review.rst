Design review
=============

The plan was reviewed before any design work by working concrete cases through
it: headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run. A second reading of the plan
against the specification added four cases (S1 to S4). Each case below names
the test or run that covers it and what has been run in this revision. All
figures are from the schematic, taken before the core was drawn.

Cases of the first review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - ss, -40 C, VIN 2.975 V, 5 mA at 1.8 and 2.5 V: the pass gate cannot be
       pulled low enough if the follower shares the VIN well.
     - serious
     - Follower in its own well, amplifier output floor 0.3 V, P1 4000 um.
     - ``benches/headroom.sp`` (``make headroom``). Run once at ss_cold:
       smallest VDS - VDSAT 89.1 mV (2.5 V) and 89.7 mV (1.8 V), both on the
       amplifier's output sink, against 50 mV. Not yet a row.
   * - R2
     - The PMOS cascode mirror balances far from the output's operating
       point, giving 5 to 13 mV of systematic offset.
     - medium
     - The output string ends on a two-diode copy of the gate stack (REP), so
       it carries almost no DC current.
     - ``benches/amp.sp`` prints ``sys_offset_mv`` (-0.13 mV at tt). The
       corner runs come with the corner work.
   * - R3
     - Wake-up at ss_cold with the source sagging under the current limit;
       at 315 Ohm no pass device meets 400 us.
     - serious
     - 4.7 uF input filter, release and PGOOD wait for VOUT-good.
     - ``vin_min_v`` is printed by every wake-up run (3.73 V at tt).
       ``make wakeup-315`` runs ss_cold at 315 Ohm; it did not finish within
       its 30-minute limit, and the ss_cold wake-up itself fails first.
   * - R4
     - VIN rises to 5.0 V with VCCD at 0: the shifter latches float up.
     - serious
     - VCCD-present detector in baulo_mon forces every shifted enable off.
     - Rows ``powerdown_no_vccd`` (current, VOUT and highest enable) at tt,
       -40 and 125 C, VIN ramped in 100 us: 1.44 and 1.85 uA, highest enable
       0.44 V. ``make powerdown-slow`` (10 ms ramp): 1.44 and 1.85 uA.
       Dropping VCCD in GOOD is not run yet.
   * - R5
     - EN tied high while VIN ramps over 1 ms; a dip in GOOD can leave the
       bias in its zero state.
     - serious
     - UVLO clears the sequencer; PGOOD needs vout_ok; the bias start-up is
       static, so it restarts from any state.
     - ``make wakeup-enramp`` (EN high, VIN over 1 ms, 2.5 V setting) did not
       finish within its 60-minute limit; ``make wakeup-dip`` (source collapse
       in GOOD) is not run yet. Both are listed in ``signoff/pending``.
   * - R6
     - amp_en and ilim_en rising together at ff_hot: a pin spike near 0.25 A.
     - medium
     - ilim_en rises with bias_en, 26.7 us before amp_en.
     - The ff_hot run with a 40 Ohm source and a window after amp_en comes
       with the corner work (listed in ``signoff/pending``).
   * - R7
     - In power-down nothing parks the follower's input; P1 conducts.
     - serious
     - The amplifier output is pulled to VIN as well as the P1 gate.
     - ``benches/powerdown.sp`` starts the amplifier output and VOUT at 0 V
       (``.ic``) and takes the larger of the ``.op`` and end-of-transient
       currents: 1.85 uA at tt, 125 C, 5.0 V.
   * - R8
     - Phase margin at ss_cold and rejection at ss, 125 C need a budgeted
       gate tracking factor k.
     - serious
     - A_ea 38 to 40 dB, output pole well above crossover, k measured.
     - ``benches/amp.sp`` at tt: A_ea 39.7 dB, output pole 2.9 MHz,
       k 0.966 (row ``ripple_tracking``). Corner runs come with the corner
       work.
   * - R9
     - A failed Newton solve silently becomes a transient operating point.
     - medium
     - Every bench checks its state; ``baulo.post`` fails a run whose log
       shows the fallback, an ``error:`` line or a non-finite figure.
     - ``tests/test_post.py``; measurement tests for missing crossings.
   * - R10
     - CI time dominated by the wake-up transient.
     - medium
     - Quiescent and power-down on baulo_analog; wake-up limited to 920 us.
     - Run times are recorded in ``doc/runs.rst``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by, and status
   * - S1
     - A VOUT-good threshold of 0.95 to 0.98 VREF overlaps the regulated
       range, so an in-spec part can stay in SOFT.
     - Threshold at 16/17 VREF (0.941) from a VREF divider, so a part within
       3% always passes it.
     - Block check of baulo_mon (trip at 0.9425 VREF at all three corners).
       The lowest regulated output over the 360 accuracy runs, -0.71%, puts FB
       at 0.993 VREF, far above the trip.
   * - S2
     - With EN high, soft start begins at the UVLO threshold, sags the
       filter below the falling threshold and repeats.
     - The sequencer counts 128 cycles (427 us, 1.2 filter time constants)
       after VIN_OK and VCCD_OK before BIAS; EN low does not clear the count.
     - ``make wakeup-enramp`` (2.5 V setting, EN high, VIN over 1 ms) did not
       finish within its 60-minute limit in two attempts; listed in
       ``signoff/pending``.
   * - S3
     - The registers get no reset when VCCD rises with EN high and VIN
       present.
     - VCCD_OK from baulo_mon clears every register; the release is
       synchronised in two flops.
     - ``make wakeup-vccd`` (VCCD rising with VIN present, EN tied to VCCD)
       fails at tt: a 749 mA input peak, the registers leave reset into RUN
       without the settle count. Still open, listed in ``signoff/pending``.
   * - S4
     - The current-limit loop has no compensation and no stability check.
     - 5 pF Miller capacitor from the comparison node to the amplifier
       output, switched out in RUN.
     - Row ``current_limit_phase_margin`` (``benches/ilim_loop.sp``, VOUT held
       at 0.1 V and 3.2 V, every corner): 90.3 and 92.0 degrees at tt. At
       ss_cold it reads -30 and -38 degrees, not resolved, listed in
       ``signoff/pending``.
