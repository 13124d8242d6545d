Recorded runs
=============

Runs kept out of CI, and the run times that set the CI budget, on this
project's 8-core machine. Unless a row says otherwise, a figure comes from the
current revision with the core extracted, the other analog blocks as
schematics and the sequencer in d_cosim.

Run times
---------

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - Notes
   * - ``.ci/run`` on a clean clone, first cut
     - 2664 s
     - Transistor sequencer in the wake-up runs. Verdict SIGNOFF OPEN.
   * - ``.ci/run`` on a clean clone, commit 3ed2dbe
     - 1821 s, failed
     - Empty HOME, shared/ beside the clone, nothing else running. Build
       3.7 min, accuracy (360 runs) 11.7 min, every other bench but two
       done 5 min later; ``powerdown_novccd`` took 8.5 min and
       ``seq_transistor`` ended last, 26 min into the regulator's run. The
       drawn core's run took 1 min and passed. ``make check`` failed because
       the limiter at ss_cold, -40 C fell back to a transient operating
       point; its starting guess was mended in bcfe97f.
   * - ``.ci/run`` on a clean clone, commit bcfe97f
     - 1985 s, passed
     - Verdicts SIGNOFF OPEN (regulator, only the model and sequencer-bench
       rows open) and SIGNOFF PASS (drawn core); 93 tests passed. Every row
       gave the same figure as in the run above, and the limiter row is met.
       From 05:03 on, case reruns with up to three workers shared the
       machine with the last benches (``seq_transistor``).
   * - ``.ci/run`` on a clean clone, commit de0767d
     - 1306 s, failed
     - Repeated units as one instance with m, the sequencer's five cases side
       by side, power-down with VCCD absent from the discharged state, and the
       accuracy step at 20 us after settling. Build 3.1 min, the regulator's
       run 18.4 min. 29 of the 360 accuracy runs failed the .op check, all at
       no load (VOUT up to 16 mV above its operating point), so the 20 us
       step was taken back.
   * - ``.ci/run`` on a clean clone, commit 0d6354c
     - 1156 s, passed
     - Empty HOME, shared/ beside the clone, nothing else running.
       Verdicts SIGNOFF OPEN (regulator, only the model and sequencer-bench
       rows open) and SIGNOFF PASS (drawn core); 95 tests passed. The
       starting guess runs as 18 separate start-ups (49 s against 116 s),
       and accuracy is back at a 5 us step.
   * - ``.ci/run`` on a clean clone, commit c58ac85
     - 1805 s, passed
     - The Verilog-A model with its bench, the sequencer's testbench, flow
       and routed netlist, and the planted faults added. Verdicts SIGNOFF
       PASS (regulator and drawn core), every fault caught, 176 tests
       passed. Build and tests 3.7 min (the flow is 2.5 min of it), the
       regulator's rows 1413 s and its faults 170 s. ``seq_transistor``
       started 13.5 min into the rows and ended last at 24.1 min; its
       cases took 160 to 352 s of CPU each.
   * - ``.ci/run`` on a clean clone, commit 6399b45
     - 1995 s, passed
     - The same design as c58ac85 with documents and plot code after it.
       Verdicts SIGNOFF PASS (regulator and drawn core), every fault caught,
       176 tests passed. The regulator's rows took 1589 s and its faults
       163 s, so two runs of the same design differ by about 3 minutes.
   * - ``.ci/run`` on a clean clone, commit 94522c4
     - 1887 s, passed
     - seq_bench without a wall-clock limit of its own. Verdicts SIGNOFF
       PASS (regulator and drawn core), every fault caught, 176 tests passed.
   * - Wake-up, one corner, sequencer in d_cosim
     - 95 s CPU (tt), 91 s (ff_hot)
     - The first cut's transistor sequencer took about 1100 s at tt.
   * - ``seq_transistor``, one corner
     - 1057 s of ngspice CPU at tt on the routed netlist (330 s for the
       longest case); 717 s and 248 s on the Yosys netlist
     - Five cases side by side at reltol 1e-4; about 4 minutes of wall time
       at tt with the machine otherwise idle (Yosys netlist). With KLU the
       same cases took 879 s, and with a 1 us step between edges 1020 s on
       the routed netlist, so neither is used.
   * - ``seq_transistor`` on the routed netlist, tt
     - 1089 s of ngspice CPU, 356 s for the longest case (``soft_46``)
     - 130 cells and 1,699 transistors against 108 cells before the flow.
       0 bits differ in 33 samples of 39 signals. 10.4 minutes of wall time
       with the five cases held to two cores.
   * - Sequencer flow (``flow/run.sh``)
     - 153 s wall
     - Two threads, run alone. Inside ``make -j2 build`` held to two cores
       it took 272 s and the whole build 297 s. Two runs gave the same
       routed netlist.
   * - Wake-up, tt, routed sequencer in d_cosim
     - 142 s wall
     - Settles in 240.9 us, 0.124% after PGOOD, input peak 20.3 mA, no
       sequencer output unknown.
     - 54 s wall
     - 8.7 minutes at 125 C before the run started from the discharged
       state.
   * - Starting guess (``make nodeset``), three corners, RUN and SOFT,
       three settings
     - 49 s wall
     - 18 start-up runs side by side; 116 s as one run a corner.
   * - ``model``, one corner (``signoff sim``)
     - 85 to 107 s wall
     - Block runs and the fit take about 50 s, the transistor load sweeps
       (24 operating points) about 36 s, and the model a few seconds. One
       ngspice run at a time. ss_cold and ff_hot ran side by side; the
       107 s was a later tt run with the machine shared with other runs.
   * - ``model_records``, one corner (``make model-records``)
     - 62 s wall
     - The same block runs and fit, then 18 transients of the model.

The aim for CI was 25 minutes. It was met at 0d6354c (1156 s) and missed at
c58ac85, 6399b45 and 94522c4 (1805, 1995 and 1887 s).

CI budget
---------

The budget is 100 CPU-minutes and 20 minutes of wall time for the whole
``.ci/run`` on 8 cores, so that a machine with 2 cores still finishes well
inside CI's two hours. ``.ci/run`` prints both, measured with the shell's
``times`` for the CPU and a sampler of ``/proc`` for the share of each bench
(``baulo/cputally.py``; a process is counted at its last sample, so the table
holds a little less than the total).

Before the cuts, the regulator's configuration alone (``signoff run
signoff/baulo.toml -j 4`` on commit 1c3e669 with its build copied, the drawn
core and the other blocks as schematics) took 2257 s of wall time and
159.5 CPU-minutes, on a machine that the layout work shared at the same time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
     - CPU s a run
   * - accuracy
     - 360
     - 3886
     - 10.8
   * - seq_transistor
     - 3
     - 3064
     - 1021.5
   * - wakeup
     - 3
     - 371
     - 123.6
   * - the three planted faults
     - 
     - 350
     - 
   * - stability_soft
     - 54
     - 242
     - 4.5
   * - model
     - 3
     - 231
     - 76.9
   * - stability
     - 54
     - 220
     - 4.1
   * - ilim_servo
     - 42
     - 187
     - 4.5
   * - mon_flags
     - 6
     - 165
     - 27.4
   * - linereg, dropout, psrr
     - 45
     - 329
     - 
   * - the other benches
     - 
     - 270
     - 

An accuracy run at tt takes 2.6 s of CPU alone and the same with eight
copies side by side on the 8 cores, but 6 to 10 s while the machine carries
more runnable processes than cores, as it did in that run and in the CI runs
before it (two configurations at once, each with five sequencer cases in one
job). The cuts:

.. list-table::
   :header-rows: 1

   * - Cut
     - Rows it touches, before
     - After
   * - Accuracy from the operating point that Newton finds from the corner's
       starting guess, held to a 100 us transient; a start-up from 0.6 V
       with the ``.op`` from its end only where that point is off the
       setting (``benches/accuracy.sp``, ``baulo/dcop.py``)
     - ``accuracy``, 360 runs: -0.70 to +1.06% (the run above, schematic
       blocks and drawn core); 10.8 s of CPU a run there, 4.6 to 5.5 s of
       transient and 1.6 s of ``.op`` at tt alone
     - The same figure in all 358 runs that kept the path, to the fourth
       decimal of a percent (the path's first cut, with the ``.op`` from
       the end state in a second run, on the same blocks); 2 of 360 landed
       at VOUT = 0 (tt, -40 C, 5 mA) and take the start-up. 2.6 s of CPU a
       run at tt alone.
   * - Each sequencer case a run of its own, starting nearer its edge:
       settle count 126 (was 124), SOFT at count 47 into RUN and RUN at
       count 3 into GOOD and back (was one case from count 46), VCCD rising
       over four cycles (was six) (``baulo/seqcheck.py``)
     - ``sequencer_transistors``: 0 bits differ in 33 samples of 39
       signals a corner, 28 cycles; 746 s of CPU at tt alone (five cases
       side by side)
     - 0 bits differ in 27 samples a corner, 21 cycles; 858 s of CPU at
       ss_cold for six runs side by side, the longest 173 s
   * - Configurations one at a time on the cores: the regulator's on every
       core but one, the drawn blocks' one after another beside it; the
       starting guess leaves two cores to the flow (``Makefile``)
     - every row
     - no more ngspice runs than cores
   * - The divider's row (``model_divider_gain``) from a bench of its own,
       ``python3 -m baulo.model --divider``, which runs only the fit's
       divider block run; the planted divider fault then reruns that alone
     - ``model_divider_gain``: +0.1822 to +0.1824% from the whole model
       bench; its fault 235 s of CPU in the run of 856b91a
     - +0.1822 to +0.1824% (scratch run at the three corners, 5 s of wall
       time for all three)
   * - Drawn blocks from their folded extraction (``baulo/fold.py``)
     - every regulator row
     - P1's 1,000 fingers simulate as one instance with m=50; the 1,181
       drawn transistors of the four blocks as 50 instances

Clean-clone runs of this revision, each as CI runs it (empty HOME, shared/
beside the clone, the machine otherwise idle):

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU
     - Result
   * - e27087e
     - 1348 s, failed
     - not measured (``times`` ran in a pipeline, so it reported a
       subshell's children); 122.8 CPU-minutes in the samples
     - The four block configurations passed, and every row of the
       regulator's. The planted divider fault was not caught: the copy's
       folded netlist came from the unpatched layout and signoff refused it
       (see ``doc/design_notes.rst``).
   * - a471b8c
     - 1195 s, passed
     - 115.4 CPU-minutes (108.6 in the samples)
     - SIGNOFF PASS for the regulator and for each of the four drawn blocks,
       every planted fault caught, 192 tests passed. Build and tests 3.8
       minutes, the regulator's configuration 16.2 minutes on 7 cores with
       the blocks' configurations beside it on the eighth (done 7.8 minutes
       in).
   * - 856b91a
     - 1238 s, passed
     - 117.8 CPU-minutes (111.2 in the samples)
     - The same design as a471b8c with documents and the fault column of
       the CPU table after it. The same verdicts and the same figure in
       every row. Build and tests 3.5 minutes, the regulator's
       configuration 17.2 minutes, of which its planted faults took 184 s
       at the end (156 s in the run above).
   * - 8bedbce
     - 1172 s, passed
     - 110.3 CPU-minutes (104.0 in the samples)
     - The divider's row from its own short bench. The same verdicts and
       the same figure in every row; the planted faults took 92 s. Build
       and tests 3.7 minutes, the regulator's configuration 15.8 minutes.
   * - ce21848
     - 1217 s, passed
     - 107.8 CPU-minutes (101.3 in the samples)
     - Documents and ``signoff/pending`` after 8bedbce. The same verdicts and
       the same figure in every row, every fault caught, 193 tests passed.
   * - cbcf57b
     - 1449 s, passed
     - 126.2 CPU-minutes (119.3 in the samples)
     - One deck runner in ``baulo/dcop.py`` and the model fit's divider run
       shared with ``model_divider``. The same verdicts and the same figure
       in every row, every fault caught, 193 tests passed. Every bench took
       about 15% more CPU a run than in the run before (seq_transistor 145.7
       s against 122.3, accuracy 3.2 s against 2.8, the wake-ups 161.5 s
       against 131.2), benches that the change does not touch included, so
       the machine ran slower that time.
   * - b8b4e01
     - 1111 s, passed
     - 111.8 CPU-minutes (105.2 in the samples)
     - The d_cosim view holds its outputs until its start edge, with the
       rows ``sequencer_view_outputs`` and ``function_sel_tied`` and the
       fault ``cosim_outputs_from_time_0``. SIGNOFF PASS for the regulator
       and for each of the four drawn blocks, every fault caught, 194 tests
       passed, and every other row gave the same figure as before. The new
       benches took 102 s (``wakeup_sel_tied``, one run), 19 s
       (``seq_view``, 24 runs) and 11 s (the new fault). No run log of a
       product bench holds d_cosim's "impossible delay" warning; the fault
       copy's runs do.
   * - 28d35cd
     - 1074 s, passed
     - 108.0 CPU-minutes (101.7 in the samples)
     - The tied-SEL wake-up takes its load from ``benches/lib/load.sp``. The
       same verdicts, every fault caught, 194 tests passed, and every row
       gave the same figure as at b8b4e01 (``wakeup_sel_tied`` 81 s of CPU
       this time). No product bench's log holds the warning.

The seven passing runs put the wall time at 1195, 1238, 1172, 1217, 1449,
1111 and 1074 s, around and over the 20 minutes, and the CPU at 115.4, 117.8,
110.3, 107.8, 126.2, 111.8 and 108.0 CPU-minutes, over the 100, so
``ci_time`` stays in ``signoff/pending``. CPU by bench in the run of
8bedbce (faults are the runs in the planted copies; ``python3`` under build
and tests is mostly signoff's own processes):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench or tool
     - Runs
     - CPU s
     - CPU s a run
   * - baulo
     - seq_transistor
     - 18
     - 2201
     - 122.3
   * - baulo
     - accuracy
     - 360
     - 993
     - 2.8
   * - baulo
     - wakeup
     - 3
     - 394
     - 131.2
   * - baulo_pass
     - pass_replica
     - 12
     - 316
     - 26.3
   * - baulo.sim.startup_state
     - startup_state
     - 18
     - 234
     - 13.0
   * - baulo
     - model
     - 3
     - 202
     - 67.3
   * - baulo
     - stability
     - 54
     - 200
     - 3.7
   * - baulo
     - stability_soft
     - 54
     - 185
     - 3.4
   * - baulo
     - ilim_servo
     - 42
     - 177
     - 4.2
   * - build and tests
     - openroad.bin
     - 
     - 156
     - 
   * - baulo
     - fault ilim_reference_string_short
     - 
     - 151
     - 
   * - baulo
     - linereg
     - 9
     - 150
     - 16.7
   * - baulo
     - mon_flags
     - 6
     - 149
     - 24.8
   * - baulo
     - dropout
     - 9
     - 121
     - 13.5
   * - build and tests
     - python3
     - 
     - 109
     - 
   * - baulo
     - psrr
     - 27
     - 78
     - 2.9
   * - baulo
     - powerdown_novccd
     - 2
     - 58
     - 29.1
   * - baulo_pass
     - other (magicdnull)
     - 
     - 34
     - 
   * - baulo
     - powerdown
     - 3
     - 33
     - 11.0
   * - extract
     - other (magicdnull)
     - 
     - 23
     - 
   * - baulo
     - bias_startup
     - 9
     - 22
     - 2.4
   * - baulo_core
     - core_startup
     - 9
     - 21
     - 2.3
   * - baulo
     - limiter_loop
     - 12
     - 20
     - 1.7
   * - baulo
     - limiter
     - 9
     - 19
     - 2.1
   * - baulo
     - quiescent
     - 3
     - 17
     - 5.7
   * - baulo
     - ilim_loop
     - 3
     - 16
     - 5.5
   * - baulo
     - seq_bench
     - 1
     - 16
     - 15.7
   * - all others
     - under 15 s each
     - 
     - 144
     - 

``seq_transistor`` is a third of the whole: six cases at three corners, each
at reltol 1e-4 with trtol 1 on 1,699 extracted kit transistors, where every
clock edge costs about 80 time points of 20 ps and a cycle about 40 s of CPU
at ss_cold. The accuracy row is now 17 CPU-minutes (2.8 s a run), the
wake-ups 6.6, the pass device's own row (12 runs of four operating points on
its rc extraction with 101,200 resistors) 5.3, the planted faults 2.8, and
the build 7.5 (the flow, the gm/ID tables and the starting guess).

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - R1 headroom, ss_cold, VIN 2.975 V, 5 mA, schematic core
     - ``make headroom``
     - Smallest VDS - VDSAT 89.7 mV (1.8 V) and 89.1 mV (2.5 V), both on the
       amplifier's output sink, against 50 mV.
   * - R3 wake-up at ss_cold with a 315 Ohm source
     - ``make wakeup-315``
     - Settles in 250 us with VOUT 0.097% from the setting after PGOOD;
       input peak 19.1 mA, VIN minimum 4.25 V. The first cut's limit gave
       67.3 mA there.
   * - R4, VIN ramp with VCCD absent, 10 ms
     - ``make powerdown-slow``
     - 1.44 uA (-40 C) and 1.86 uA (125 C) 2 ms after the ramp, VOUT under
       0.13 mV, highest enable 0.23 V (-40 C). Rerun at 0d6354c, from the
       discharged state.
   * - R4, VCCD lost in GOOD at 900 us, tt
     - ``make wakeup-vccd-drop``
     - PGOOD high and VOUT 3.296 V before the drop. Afterwards every shifted
       enable stays under 0.5 uV, VOUT is discharged to 16.7 mV at 3 ms and
       the VIN current is 1.4 uA.
   * - R5 and S2, EN high while VIN rises over 1 ms, 2.5 V setting, tt
     - ``make wakeup-enramp``
     - PGOOD rises once, at 1.93 ms, after the settle count, with VOUT
       0.179% from the setting; input peak 19.8 mA. Rerun at 0d6354c (the
       previous revision gave 0.157% and 31.9 mA).
   * - R5, source collapse in GOOD at ss_cold
     - ``make wakeup-dip``
     - PGOOD rises at 0.757 ms, falls at 0.893 ms as the pin sags (VIN
       minimum 1.68 V), and rises again at 2.043 ms after a new pass through
       BIAS and SOFT, with VOUT 3.294 V at the end; input peak 20.9 mA. The
       bench's own figures span the dip (settle 1560 us from EN, 87.7% error
       after the first PGOOD). Rerun at 0d6354c (the previous revision's peak
       was 35.7 mA).
   * - R6, wake-up at ff_hot with a 40 Ohm source
     - ``make wakeup-40``
     - Settles in 217 us with VOUT 0.028% from the setting after PGOOD;
       input peak 26.9 mA, VIN minimum 4.64 V. Before the soft-start hold the
       peak was 385 mA for about 0.4 us as AMP_EN rose.
   * - S3, VCCD rising with VIN present and EN tied to VCCD, tt
     - ``make wakeup-vccd``
     - The sequence waits for the settle count and PGOOD rises; settle
       669 us from EN, 0.124% after PGOOD, input peak 20.3 mA, no sequencer
       output unknown. The first cut's transistor sequencer gave 749 mA.
   * - C1, VIN held at 0 V for 1 ms with VCCD and EN high, then ramped, tt
     - ``make wakeup-vin-late``
     - While VIN is held at 0 V every flag, enable and PGOOD stays under
       8 nV; after the ramp PGOOD rises with VOUT 0.144% from the setting,
       input peak 20.1 mA.
   * - C1, VIN lost in GOOD for 1.5 ms, tt
     - ``make wakeup-vin-drop``
     - PGOOD falls at 0.930 ms and VIN reaches 0.03 V, no sequencer output
       is unknown, and PGOOD rises again at 3.403 ms with VOUT 0.143% from the
       setting; input peak 21.0 mA. Rerun at 0d6354c (the previous revision's
       peak after recovery was 30.2 mA).
   * - Soft start at the current limit, ss_cold, output precharged to 0.1 V
       and 3.2 V, 3.3 V setting, 1 ns maximum step
     - ``make softstart``
     - No ringing. The limit holds 18.4 mA (0.1 V) and 17.4 mA (3.2 V) with
       7 and 74 uA peak to peak. The first limit circuit rang at 22 MHz and
       12 MHz in the same runs. Rerun at 0d6354c with the same figures.
   * - SOFT to RUN edge, output regulated at 3.3 V, ss_cold and ff_hot
     - ``make softstart`` (second command)
     - The amplifier output moves by at most 74.8 mV (ss_cold) and 167 mV
       (ff_hot) and is within 4 mV of its new value 0.85 and 1.1 us later;
       VOUT moves by 0.49 mV and 0.95 mV. Rerun at 0d6354c. Before the
       soft-start hold and the replica servo the steps were 26.7 and 87.4 mV
       on the amplifier output and 0.14 and 0.40 mV on VOUT.
   * - Crossings: ss, -40 C, VIN 3.0 V, low R and C; ff, 125 C, VIN 3.0 V,
       low R and C; ff, 125 C, VIN 3.0 V, high R and C (3.6 V at the 3.3 V
       setting)
     - ``signoff sim`` with a scratch configuration (not committed) that adds
       the three corners to ``signoff/baulo.toml``
     - Run once at the end of this revision, with up to three workers. Met
       at all three: supply rejection 48.9 to 57.4 dB (all 27 runs solve),
       phase margin 66.2 to 90.5 degrees (54 runs), limiter clamp 5.167 to
       5.187 V, limiter loop 73.8 to 98.2 degrees, power-down 1.90 to
       2.69 uA, bias start-up 2.28 to 2.59 us, k 0.936 to 0.953, limit loop
       77.8 to 92.3 degrees, limit servos 71.6 to 86.9 degrees, monitor flags
       under 0.2 uV. Missed: the current limit reads 15.3 to 25.2 mA, with 15
       of 36 points outside 16.5 to 24.5 mA (low at ff with high resistors,
       up to 25.2 mA at ss with low resistors, VIN 5.0 V, VOUT 0.1 V). Listed
       as ``crossing_current_limit`` in ``signoff/pending``.

Model records
-------------

Every figure in this section is the model's: ``model/baulo_ldo.va`` with the
parameters that the same run fitted at the corner from its block simulations
(the extracted core, the other blocks as schematics). None is a transistor
figure. They come from ``make model-records`` on the three corners, run on the
commit that adds the model. The model has no current limit, limiter or
monitors, so none of these records starts from power-down.

Line steps. The source steps in 10 us between the bottom of the VIN range
(3.0 V, or 3.6 V at the 3.3 V setting) and 5.0 V, behind the 75 Ohm source and
the 4.7 uF filter of the bench rig, so the pin moves with a time constant of
about 0.35 ms. The change is VOUT at 5.0 V against VIN at the bottom, in % of
the setting; the swing is the largest departure from the level that VOUT
settles to after each step.

.. list-table::
   :header-rows: 1

   * - Setting, load
     - tt
     - ss_cold
     - ff_hot
   * - 1.8 V, 5 mA
     - 0.117%, 2.1 mV
     - 0.174%, 3.1 mV
     - 0.156%, 2.8 mV
   * - 1.8 V, no load
     - 0.107%, 1.9 mV
     - 0.166%, 3.0 mV
     - 0.141%, 2.5 mV
   * - 2.5 V, 5 mA
     - 0.129%, 3.2 mV
     - 0.187%, 4.7 mV
     - 0.166%, 4.1 mV
   * - 2.5 V, no load
     - 0.113%, 2.8 mV
     - 0.172%, 4.3 mV
     - 0.146%, 3.6 mV
   * - 3.3 V, 5 mA
     - 0.098%, 3.2 mV
     - 0.140%, 4.6 mV
     - 0.123%, 4.1 mV
   * - 3.3 V, no load
     - 0.082%, 2.7 mV
     - 0.124%, 4.1 mV
     - 0.105%, 3.5 mV

Load steps. The load steps from 0 to 5 mA and back in 1 us, with the source
set so that the pin sits at the bottom of the range at 5 mA, at 5.0 V with no
load, and midway (the pin drops by 0.375 V in the 75 Ohm source at 5 mA). Each
cell gives the range over the three source levels of the undershoot at the
step up and the overshoot at the step down, each from the level before its
step, so they hold the static load regulation.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_cold
     - ff_hot
   * - 1.8 V
     - 6.5 to 6.7 mV, 6.5 to 6.7 mV
     - 6.2 to 6.3 mV, 6.2 to 6.3 mV
     - 7.6 to 7.9 mV, 7.6 to 7.9 mV
   * - 2.5 V
     - 8.8 to 9.2 mV, 8.8 to 9.2 mV
     - 8.3 to 8.8 mV, 8.3 to 8.8 mV
     - 10.3 to 10.8 mV, 10.3 to 10.8 mV
   * - 3.3 V
     - 11.4 to 11.9 mV, 11.4 to 11.9 mV
     - 10.8 to 11.4 mV, 10.8 to 11.4 mV
     - 13.4 to 13.9 mV, 13.4 to 13.9 mV

Ripple. 20 ms of 50 kHz ripple, 50 mV peak to peak at the pin, 5 mA, the
corner's VIN (3.6 V at the 3.3 V setting at ss_cold), measured peak to peak
over the last 10 ms. The transistors' supply-rejection row reads 49.0 to
60.2 dB from .ac over the same corners and three temperatures.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss_cold
     - ff_hot
   * - 1.8 V
     - 59.7 dB, 52 uV
     - 55.2 dB, 86 uV
     - 57.7 dB, 65 uV
   * - 2.5 V
     - 56.1 dB, 79 uV
     - 51.4 dB, 135 uV
     - 54.5 dB, 94 uV
   * - 3.3 V
     - 52.4 dB, 120 uV
     - 48.6 dB, 186 uV
     - 51.7 dB, 131 uV

Current limit at the resistor crossings
---------------------------------------

The limit is VREF over 60 k of res_high_po, mirrored 1000 times through the
P1 replica. At the crossings it reads 15.3 to 25.2 mA against 16.5 to 24.5 mA.
Three attempts are recorded. Each simulated one ran ``ilim_servo`` (12 points
of VOUT and VIN a corner) through a scratch configuration that adds the two
crossings (ss, -40 C, low R and C; ff, 125 C, high R and C) and, for the
experiments, a scratch copy of ``baulo_ilim`` whose V-to-I input takes a
behavioural source in place of VREF. None of the scratch files is committed,
and no behavioural source is in the product.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Current limit at the crossings
   * - 1, analysis
     - A mix of the kit's resistors that cancels res_high_po's corner and
       temperature spread. The sheet spans 277 to 370 Ohm/sq (1.34 to 1),
       and every resistor the project may use has a positive tc1.
     - No mix exists. The sheet spread and res_high_po's tc1 alone span
       1.46 to 1, against 1.48 to 1 for the window.
   * - 2, experiment, schematic
     - The reference's temperature drift cancelled exactly: the V-to-I input
       at VREF (1 + 0.514e-3 (T - 27 C)), the tc1 of res_high_po.
     - 16.04 to 24.31 mA (was 15.29 to 25.15), 6 of 24 points outside. The
       spread left is the sheet (1.34 to 1), the process corner through the
       replica (about 1.07 to 1) and VIN and VOUT (up to 1.07 to 1 within a
       corner).
   * - 3, experiment, schematic
     - Attempt 2 with the limit also re-centred in the window (VREF scaled
       by 1.018), at the three corners and both crossings.
     - 16.32 to 24.73 mA, 3 of 60 points outside (ss, -40 C, low R, VIN
       5.0 V). Even a drift-free, centred reference misses the window.

Meeting the window at the crossings needs a reference that does not follow
the absolute value of a poly resistor, that is a trimmed one or a current
set outside the macro. The specification gives the macro neither a trim
nor such a pin, so the case stays listed as ``crossing_current_limit``
with its best figure from the circuit itself, 15.3 to 25.2 mA.

