Design review
=============

The plan was reviewed before any design work by working concrete cases through
it: headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run. A second reading of the plan
against the specification added four cases (S1 to S4). Running the first cut
in scratch copies found six more (L1 to L6), and a reading of the changed plan
five (C1 to C5). A reading of the plan for the drawn macro found four more and
one from a held-out run (D1 to D4, V1). Each case below names the test or run that covers it and what
has been run in this revision. Figures are from the schematic with the drawn
core simulated from its extraction, unless a row says otherwise.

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
     - ``benches/headroom.sp`` (``make headroom``, schematic core, since it
       reads device margins by instance name). At ss_cold before the core was
       drawn: smallest VDS - VDSAT 89.1 mV (2.5 V) and 89.7 mV (1.8 V), both on
       the amplifier's output sink, against 50 mV. Not a row.
   * - R2
     - The PMOS cascode mirror balances far from the output's operating
       point, giving 5 to 13 mV of systematic offset.
     - medium
     - The output string ends on a two-diode copy of the gate stack (REP), so
       it carries almost no DC current.
     - ``benches/amp.sp`` prints ``sys_offset_mv`` at every corner: -0.3 mV
       (tt), -1.3 mV (ss_cold) and +1.1 mV (ff_hot); the accuracy row covers
       the rest.
   * - R3
     - Wake-up at ss_cold with the source sagging under the current limit;
       at 315 Ohm no pass device meets 400 us.
     - serious
     - 4.7 uF input filter, release and PGOOD wait for VOUT-good.
     - ``vin_min_v`` is printed by every wake-up run (3.34 V at ss_cold).
       ``make wakeup-315`` (ss_cold, 315 Ohm, with the previous current
       limit) settled in 227 us; its input peak is listed under the inrush
       row.
   * - R4
     - VIN rises to 5.0 V with VCCD at 0: the shifter latches float up.
     - serious
     - VCCD-present detector in baulo_mon forces every shifted enable off.
     - Rows ``powerdown_no_vccd`` (current, VOUT and highest enable) at tt,
       -40 and 125 C, VIN ramped in 100 us: 1.44 and 1.85 uA, highest enable
       0.41 V. ``make powerdown-slow`` (10 ms ramp): 1.44 and 1.85 uA.
       ``make wakeup-vccd-drop`` drops VCCD in GOOD (``doc/runs.rst``).
   * - R5
     - EN tied high while VIN ramps over 1 ms; a dip in GOOD can leave the
       bias in its zero state.
     - serious
     - UVLO clears the sequencer; PGOOD needs vout_ok; the bias start-up is
       static, so it restarts from any state.
     - ``make wakeup-enramp`` (EN high, VIN over 1 ms, 2.5 V setting): PGOOD
       rises with VOUT 0.16% from the setting. ``make wakeup-dip`` (source
       collapse in GOOD at ss_cold): PGOOD falls, and the next wake-up passes
       through SOFT. Both with the previous current limit, in
       ``doc/runs.rst``.
   * - R6
     - amp_en and ilim_en rising together at ff_hot: a pin spike near 0.25 A.
     - medium
     - ilim_en rises with bias_en, 26.7 us before amp_en.
     - ``make wakeup-40`` (ff_hot, 40 Ohm): input peak 26.9 mA. Before the
       limit was held on from ILIM_EN until AMP_EN, the pin current reached
       385 mA for about 0.4 us as amp_en rose (306 to 403 mA at 75 Ohm).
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
     - ``benches/amp.sp`` at every corner (row ``ripple_tracking``): A_ea
       38.2 to 40.7 dB, output pole 2.1 to 3.6 MHz, k 0.932 to 0.964. The
       locked phase_margin and supply_rejection rows hold at every corner.
   * - R9
     - A failed Newton solve silently becomes a transient operating point.
     - medium
     - Every bench checks its state; ``baulo.post`` fails a run whose log
       shows the fallback, an ``error:`` line or a non-finite figure.
     - ``tests/test_post.py``; measurement tests for missing crossings.
   * - R10
     - CI time dominated by the wake-up transient.
     - medium
     - Quiescent and power-down on baulo_analog; wake-up limited to 920 us;
       the sequencer in d_cosim (L6).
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
     - ``make wakeup-enramp`` (2.5 V setting, EN high, VIN over 1 ms, the
       sequencer in d_cosim): PGOOD rises once, after the settle count, with
       VOUT 0.16% from the setting.
   * - S3
     - The registers get no reset when VCCD rises with EN high and VIN
       present.
     - VCCD_OK from baulo_mon clears every register; the release is
       synchronised in two flops.
     - ``make wakeup-vccd`` with the sequencer in d_cosim: the sequence
       starts after the settle count and PGOOD rises at tt and ss_cold. The
       749 mA of the first cut came from the transistor sequencer (L1). The
       same edge is case vccd_rising of ``seq_transistor``.
   * - S4
     - The current-limit loop has no compensation and no stability check.
     - 5 pF Miller capacitor from the comparison node to a follower of the
       amplifier output, biased only in SOFT (L2).
     - Row ``current_limit_phase_margin`` (``benches/ilim_loop.sp``, VOUT held
       at 0.1 V and 3.2 V, every corner): 73.8 to 92.9 degrees.

Cases from the first cut's runs and the changed plan
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - L1
     - The kit's hd cell netlists have no junction areas or wire capacitance,
       so at ns steps the transistor sequencer's flops flip without a clock
       edge: no start at ss_cold, every enable dropped at SOFT to RUN at
       ff_hot, a settle count of 246 straight after reset at tt.
     - serious
     - Every whole-macro transient runs the gate-level netlist (now the
       routed one) in Icarus through d_cosim, into the shifters through hd buffers as extracted
       transistors on VCCD; a run with an unknown sequencer output after
       VCCD_OK rises fails.
     - Rows ``wakeup`` and ``function`` at every corner (208 to 239 us,
       0.03 to 0.25%). Row ``sequencer_transistors``: the netlist as
       extracted kit cells at reltol 1e-4 against Icarus, 0 of 35 signals
       differ at 33 samples, every corner.
   * - L2
     - The limit loop rings at ss_cold (22 MHz at VOUT 0.1 V): the PMOS-only
       Miller switch is off with the amplifier output at 1.1 to 1.2 V.
     - serious
     - A transmission gate first, then the 5 pF driven from a follower of the
       amplifier output that is biased only in SOFT, so no switch is left.
     - Row ``current_limit_phase_margin`` at every corner (73.8 to 92.9
       degrees); ``make softstart`` at ss_cold shows no ringing.
   * - L3
     - The replica limit reads 33 mA at VOUT 0.1 V (replica drain stuck near
       1.7 V); wake-up inrush 43.7 mA.
     - medium
     - The replica drain is held at VOUT by a servo into an NMOS sink, and
       the reference current flows into matched sink units held at VOUT by a
       second servo.
     - Rows ``current_limit`` (17.6 to 21.5 mA at VOUT 0.1, 1, 2 and 3.2 V and
       VIN 3.0, 3.6 and 5.0 V, every corner) and
       ``current_limit_servo_margin`` (66.0 to 87.0 degrees). The inrush stays
       open for the amp_en spike (R6).
   * - L4
     - The Newton starting guess was made at tt only; psrr and stability
       points at ss_cold did not solve.
     - medium
     - A start-up transient at each corner at build time, in RUN and in
       SOFT, picked in each deck by the corner's VIN.
     - Every ``supply_rejection`` (27) and ``phase_margin`` (54) run gives a
       figure.
   * - L5
     - DC figures read at the end of a start-up transient do not show that
       it settled.
     - medium
     - ``baulo/dcop.py`` solves an ``.op`` from every node's value at the
       transient's end (the dropout point, the two ends of the line sweep)
       and fails when it differs from the transient by more than 0.05% of
       the setting.
     - Rows ``accuracy``, ``dropout`` and ``line_regulation``;
       ``tests/test_dcop.py``.
   * - L6
     - CI took 44 to 46 minutes; the transistor sequencer was 96% of a
       whole-macro transient's CPU.
     - medium
     - d_cosim for the whole macro (95 s of CPU for the tt wake-up).
     - The clean-clone ``.ci/run`` time is in ``doc/runs.rst``.
   * - C1
     - With VCCD present and VIN below about 0.8 V, the monitor's VCCD
       inverters read the VIN-side nodes at 0 V as high flags, so the
       sequencer could run to GOOD with VOUT at 0.
     - serious
     - Each flag is two VCCD inverters from its true VIN-side node, and
       VCCD_OK is gated with VIN_OK.
     - Row ``monitor_flags_low`` at every corner, VCCD 1.6 and 1.95 V (under
       0.2 uV below VIN 2.6 V). ``make wakeup-vin-late`` (VIN at 0 for 1 ms
       with VCCD and EN high) and ``make wakeup-vin-drop`` (VIN lost in
       GOOD) in ``doc/runs.rst``.
   * - C2
     - A 60 us transistor sequencer bench never leaves IDLE.
     - serious
     - Flops preset by ``.ic`` from the Icarus state. Each case now starts
       near the edge it tests: settle count 126 through the 127 to 128 carry
       into BIAS, SOFT at count 47 into RUN, and RUN at count 3 into GOOD and
       back to SOFT when VOUT_OK falls.
     - ``seq_transistor`` runs six cases at every corner, each a run of its
       own in row ``sequencer_transistors``.
   * - C3
     - The replica current flowed into a diode stack near 1 V, so no servo
       on the PMOS cascode could reach 0.1 V.
     - serious
     - As L3: the sink's drain sits at VOUT.
     - Row ``current_limit`` at VOUT 0.1 V: replica drain within 3 mV of
       VOUT at every corner.
   * - C4
     - A drift check cannot see drift at no load.
     - medium
     - As L5. The accuracy runs now start their transient from the operating
       point that Newton finds from the starting guess and hold that point to
       the transient's end, so no start-up drift is left to see; a run whose
       point is off the setting gets a start-up from 0.6 V and the ``.op``
       from its end.
     - Row ``accuracy``: ``vout_settle_mv`` and ``startup_runs`` for each
       run; ``tests/test_dcop.py``.
   * - C5
     - No locked configuration for the drawn core.
     - medium
     - ``signoff/baulo_core.limits.toml``, an exact copy of the locked file.
     - ``signoff run signoff/baulo_core.toml``: DRC clean, LVS match, row
       ``core_bias_startup``, planted layout fault caught.

Cases of the review of the drawn macro
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - D1
     - With every block drawn, per-finger extraction and the accuracy and
       transistor-sequencer runs put CI at 270 to 300 CPU-minutes, past two
       hours on 2 cores.
     - serious
     - Every drawn block hands signoff its Magic netlist with the fingers
       folded back into the schematic's instances (``baulo/fold.py``, the
       ``extracted`` key). The accuracy runs start from the operating point
       that Newton finds from the starting guess, the sequencer's cases start
       nearer their edges and run as separate runs, and no more ngspice runs
       than cores are under way.
     - ``.ci/run`` prints its wall time and CPU-minutes, and
       ``doc/runs.rst`` holds the per-bench table of the clean-clone run.
       Whether both budgets are met is in ``signoff/pending`` (``ci_time``).
   * - D2
     - With the blocks drawn as separate leaves, a coupling of GATE or EAOUT
       onto FB in the routes between them closes a second loop that the Tian
       probe cannot see.
     - serious
     - The drawn analog top as the leaf of every loop row, FB shielded by VSS.
     - Open, in a later issue. In this revision FB runs 29 um in met3 between
       VSS tracks over a VSS met2 plate inside baulo_div, with 0.12 fF to the
       three tap enables in the divider's extraction.
   * - D3
     - Bus resistance between the replica and P1's fingers moves the current
       limit 0.6% a millivolt, and a capacitance-only extraction cannot show
       it.
     - serious
     - The replica at the VIN bus's electrical centre between shorted
       dummies, VIN and VOUT as met3 and met2 planes over the array, the
       servo's VOUT sense on its own line, and as many licons a finger on the
       replica's strips as on P1's.
     - ``signoff run signoff/baulo_pass.toml`` (parasitics ``rc``): row
       ``pass_replica_ratio``, 996.8 to 997.6 against 980 to 1020 at every
       corner; every finger's source within -0.5 to +1.0 mV of the
       replica's at 23.7 mA.
   * - D4
     - LVS of the macro: the only transistor view of the sequencer holds
       ideal wiring capacitors, and the macro's schematic instantiates the
       d_cosim view.
     - serious
     - An LVS schematic of baulo_ldo whose sequencer is the routed netlist
       over the kit's own hd subcircuits.
     - Open, in a later issue.
   * - V1
     - Through a 10 kOhm reference the output ends 0.35% low, because the
       monitor's VREF divider draws 0.43 to 0.52 uA from the pin.
     - medium
     - The monitor's thresholds from a gate-only reference input.
     - Open, in a later issue.
   * - V2
     - SEL tied from time 0: the d_cosim view drops the tap decoded then, and VOUT
       reaches 3.55 V.
     - medium
     - Outputs held at 0 until the view's start edge.
     - Rows ``sequencer_view_outputs`` and ``function_sel_tied``; fault
       ``cosim_outputs_from_time_0``.

