Recorded runs
=============

Runs kept out of CI, and the run times that set the CI budget. Every figure
here is from the schematic, taken before the core was drawn, on this project's
8-core machine, with the other runs named alongside it sharing the cores.

Run times
---------

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - Notes
   * - ``make wakeup`` (tt, 920 us, 100 ns maximum step)
     - 1482 s
     - Shared the machine with seven other ngspice runs.
   * - Wake-up at tt with a 500 ns maximum step
     - about 1150 s
     - Superseded: the sequencer entered BIAS one cycle late.
   * - ``signoff run signoff/baulo.toml`` (first whole run)
     - 1870 s
     - Shared the machine with three case runs; psrr and stability did not
       run in it (their decks lacked ``{vdd}``).
   * - Accuracy at ss_cold, 120 mismatch runs, start-up method
     - 604 s wall, 2135 s CPU
     - Four workers beside the whole run.
   * - ``.ci/run`` on a clean clone
     - 2664 s
     - Empty HOME, shared/ beside the clone, one long case run at low
       priority beside it. Verdict SIGNOFF OPEN; 63 tests passed.

The aim for CI is 30 minutes, and the clean-clone run took 44, so the aim is
missed. The wake-up transients at the three corners dominate at 25 to 30
minutes each, and the 360 accuracy start-up transients take most of the rest.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Command
     - Result
   * - R1 headroom, ss_cold, VIN 2.975 V, 5 mA
     - ``make headroom``
     - Smallest VDS - VDSAT 89.7 mV (1.8 V) and 89.1 mV (2.5 V), both on the
       amplifier's output sink; P1 has 1047 mV and 345 mV, the follower and
       its source over 1 V.
   * - R3 wake-up at ss_cold with a 315 Ohm source
     - ``make wakeup-315``
     - Not finished: ngspice had not completed after the bench's 30-minute
       limit while sharing the machine. The nominal ss_cold wake-up also
       fails (the sequencer does not start), so this case waits for that fix.
   * - R4 with a 10 ms VIN ramp
     - ``make powerdown-slow``
     - 1.44 uA (-40 C) and 1.85 uA (125 C) 2 ms after the ramp, VOUT under 0.2 mV, highest enable 0.30 V.
   * - R5 and S2, EN high while VIN rises over 1 ms, 2.5 V setting
     - ``make wakeup-enramp``
     - Not finished: ngspice had not completed the 2.2 ms run within the
       bench's 60-minute limit, in two attempts (one beside the first whole
       run, one beside the clean-clone CI run). The settle count is shown in
       Icarus only.
   * - R5, source collapse in GOOD at ss_cold
     - ``make wakeup-dip``
     - Not run in this revision (ss_cold wake-up fails first).
   * - S3, VCCD rising with VIN present and EN tied to VCCD, tt
     - ``make wakeup-vccd``
     - Fails: the input current peaks at 749 mA at 30 us. The registers are
       held clear while VCCD ramps, but about 0.6 us after VCCD_OK releases
       (VCCD near 1.5 V) ILIM_EN rises with no clock edge, and one edge later
       BIAS_EN and AMP_EN are high with ILIM_EN low, so P1 drives the empty
       output at full gate drive. The sequencer alone, with a clean VCCD_OK
       edge at the same time, stays clear at 10 ns and 100 ns steps, so the
       cause lies in how the monitor's VCCD_OK and VIN_OK reach the registers.
       Open, and listed in ``signoff/pending``.
   * - Soft start at the current limit, ss_cold, output precharged to 0.1 V
       and 3.2 V, 3.3 V setting, 1 ns maximum step
     - ``make softstart``
     - No ringing. The input current reaches the limit 3.0 us after AMP_EN
       and, over the fifth microsecond after it first reaches 10 mA, averages
       18.4 mA with 0.10 mA peak to peak (0.1 V) and 17.0 mA with 0.26 mA
       (3.2 V). With the first limit circuit the same runs rang at 22 MHz and
       12 MHz. At tt and ff_hot (the same command with ``--corner``) the
       averages are 19.9 and 21.8 mA (0.1 V) and 18.6 and 20.0 mA (3.2 V),
       with at most 0.39 mA peak to peak.
   * - SOFT to RUN edge, output regulated at 3.3 V, ss_cold and ff_hot
     - ``make softstart`` (second command)
     - The amplifier output moves by at most 26.7 mV (ss_cold) and 87.4 mV
       (ff_hot) and is back within 4 mV 0.5 us later; VOUT moves by 0.14 mV
       and 0.40 mV.
       With the transmission-gate switch the ff_hot run gave 23 mV and
       0.04 mV, and the ss_cold one burst between 0.1 and 42 mA before the
       edge (see the design notes).
   * - Crossings: ss, -40 C, VIN 3.0 V, low R and C; ff, 125 C, VIN 3.0 V,
       high R and C (3.6 V at the 3.3 V setting)
     - ``signoff sim build/crossing.toml ilim_loop ilim_servo amp`` with a
       scratch configuration that adds the two corners to
       ``signoff/baulo.toml``
     - Current limit 23.5 to 24.4 mA (ss) and 15.3 to 15.9 mA (ff), the
       latter under 16.5 mA; limit loop 89.6 to 92.4 and 83.9 to 91.9 degrees;
       servos 79.3 to 85.4 and 74.5 to 85.5 degrees. Amplifier and follower:
       A_ea 38.3 and 39.4 dB, output pole 3.95 and 2.16 MHz, k 0.937 and
       0.952, systematic offset -1.07 and -0.55 mV.
