Baulo datasheet
===============

Baulo is a 5 mA PMOS series regulator for SKY130 that runs from the rectified,
stepped-down coupler voltage of an inductively powered sensor chip and makes a
1.8, 2.5 or 3.3 V rail into an external 1 uF capacitor. This revision is a
first cut: the figures under Characteristics come from the schematic
(transistors with junction areas and estimated wire loads), simulated in
ngspice with the kit's models, before the bias and the amplifier were drawn.
The drawn core and its figures are described under Drawn core. The run that
made each figure is named beside it. There is no Verilog-A model yet, so no
figure comes from a model.

Operation
---------

The error amplifier (a folded cascode with a PMOS input pair) compares the
divider tap with the 1.2 V reference and drives a PMOS source follower, which
drives the gate of the 4000 um pass device P1. The 1 uF output capacitor sets
the dominant pole. The amplifier's output load and the follower's current
source are both referenced to VIN, so the pass gate follows VIN ripple
(k = 0.966 at tt), and P1 sees almost none of it as gate drive. That gives
50 to 61 dB of rejection at 50 kHz with a loop gain that is small there.

Power-up is handled by the sequencer: after VIN_OK and VCCD_OK it waits 128
cycles for the input filter, then on EN it enables the bias (with the current
limit armed) for 8 cycles, then the amplifier under the limit until VOUT-good
has held for 2 cycles and at least 48 cycles have passed, then releases the
limit and raises PGOOD 4 cycles later.

Characteristics
---------------

Corners are tt (4.0 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high R and C) and
ff_hot (ff, 5.0 V, 125 C, low R and C), each also at -40, 27 and 125 C where the
row asks for it. At the 3.3 V setting VIN is at least 3.6 V.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Schematic figure
     - Run
   * - Output error
     - 2.5 V, 0 and 5 mA, 20 mismatch samples
     - within 3%
     - -0.71 to +0.96% (360 runs)
     - ``signoff sim signoff/baulo.toml accuracy --corner tt,ss_cold,ff_hot``
   * - Dropout
     - 5 mA, 3.3 V
     - 300 mV
     - 11.3 to 18.3 mV
     - ``signoff sim ... dropout --corner tt,ss_cold,ff_hot``
   * - Supply rejection
     - 50 kHz, 5 mA, all settings
     - 26 dB or more
     - 49.9 to 60.8 dB (one ss_cold operating point unsolved)
     - ``.ci/run`` on a clean clone
   * - Wake-up to 2%
     - 5 mA, 3.3 V
     - 400 us
     - 222 us at tt; fails at ss_cold and ff_hot
     - ``make wakeup``; first ``signoff run``
   * - Output error after PGOOD
     - 5 mA, 3.3 V, whole macro
     - 3%
     - 0.105% at tt
     - ``make wakeup``
   * - VIN while the limiter sinks 5 mA
     - EN low
     - 5.5 V
     - 5.167 to 5.189 V
     - first ``signoff run``
   * - Quiescent current
     - tt, no load
     - 130 uA
     - 81.8 to 85.9 uA
     - first ``signoff run``
   * - Power-down current
     - 125 C, VIN 5.0 V
     - 5 uA
     - 1.48 to 2.68 uA
     - first ``signoff run``
   * - Input current peak (stretch)
     - wake-up, 5 mA, 3.3 V
     - 30 mA
     - 43.7 mA at tt
     - ``make wakeup``
   * - Line regulation (stretch)
     - 5 mA, VIN range
     - 0.5%
     - 0.084 to 0.130%
     - ``signoff sim ... linereg --corner tt,ss_cold,ff_hot``
   * - Phase margin
     - 0 to 5 mA, 10 and 100 mOhm ESR
     - 45 degrees
     - 71.5 to 93.8 degrees (eight ss_cold operating points unsolved)
     - ``.ci/run`` on a clean clone
   * - Limiter loop phase margin
     - 40 to 315 Ohm, 0.5 and 5 mA
     - 45 degrees
     - 70.7 to 98.2 degrees
     - first ``signoff run``
   * - Bias start-up
     - to 10% of final current
     - 20 us
     - 0.85 to 2.30 us
     - first ``signoff run``

Drawn core
----------

The bias and the error amplifier are drawn as one cell, ``baulo_core``
(116.5 x 197.2 um, 22,973 um2), by ``layout/baulo_core.py``. The script reads
W and L from the sizing tables (``baulo/sizing.py``, ``baulo/sizes``) and the
nets from ``spice/baulo_core.sp``, so ``make build`` carries a resize into the
GDS. Every regulator bench now simulates the extracted netlist (Magic,
capacitance only, 1,077 fF of wiring), and the wire-estimate capacitors of the
two blocks are gone from the schematic.

.. figure:: layout_core.png

   ``baulo_core``: the resistor strings stand on the left, the transistor rows
   sit in their rings in the middle, and the metal 3 spines with the port
   labels run on the right (``make layout-png``).

Each transistor row is a set of diffusion strips in a tap ring on its body
net. The rows, from the bottom, hold:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices and arrangement
   * - Bias core
     - XMN2A, XMN2B, XMN1, XMN2C, XMN2D (two fingers each), symmetric about
       XMN1, so the K = 4 group and its unit share a centroid; dummies at the
       ends of each strip
   * - NMOS
     - XMCA, XMCB, XMSWN, XMSD, XMNC, XMNCB, XMSK, XMSR, XMKN1, XMKN2
   * - Sinks
     - XMSA and XMSB interdigitated two fingers at a time (ABABAB), XMRS at the
       end, dummies at both ends
   * - Input pair
     - Two rows in one n-well on CS: XMINA and XMINB as a two-by-two common
       centroid (AB over BA, eight fingers a quadrant), dummies at both ends
   * - Replica
     - XMRD2 in its own n-well on RD1
   * - VBP mirrors
     - XMPLA and XMPLB interdigitated, then XMP1, XMP2, XMPN and XMPIL, dummies
       at both ends
   * - Tail
     - XMTAIL, 16 fingers between dummies
   * - PMOS cascodes
     - XMPILC, XMPCA, XMPCB (amplifier), XMSWT, XMRD1, XMPCB (bias), XMKP1,
       XMKP2
   * - Start-up pull-up
     - XMSU1 to XMSU4 in two rows of two series devices (L = 20 um)

The eight 185 um bars of the output load and the two 34 um bars of the core
resistor stand upright left of the rows, each string between dummy bars tied to
VSS, in a p-tap ring. A p-tap ring on VSS surrounds the cell. XMRS shares the
sinks' strip and is drawn 4.935 um wide against 4.93 um in the schematic
(0.1%).

``signoff run signoff/baulo_core.toml`` gives zero DRC violations (KLayout's
deck and Magic's full rules), an LVS match (50 devices and 13 ports) and the
start-up row on the extracted core alone (bench ``core_startup``, to within 10%
of the final reference current, read as its copy out of ILIM_BIAS):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 0.98 us
     - 1.05 us
     - 1.12 us
   * - ss_cold
     - 1.78 us
     - 1.86 us
     - 1.91 us
   * - ff_hot
     - 0.67 us
     - 0.72 us
     - 0.76 us

The regulator benches at tt, on the schematic before the core was drawn and
on the extracted core (``signoff sim signoff/baulo.toml BENCH --corner tt
--samples 0``; accuracy is one nominal run without mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
   * - Output error, 2.5 V, 5 mA (accuracy)
     - -0.068%
     - -0.086%
   * - Supply rejection at 50 kHz, 9 runs (psrr)
     - 52.9 to 60.8 dB
     - 52.4 to 60.3 dB
   * - Phase margin, 18 runs (stability)
     - 73.2 to 90.6 degrees
     - 70.4 to 90.1 degrees
   * - Amplifier gain and pole (amp)
     - 39.73 dB, 2.91 MHz
     - 39.54 dB, 2.11 MHz
   * - Systematic offset (amp)
     - -0.13 mV
     - -0.34 mV
   * - Ripple tracking k (amp)
     - 0.966
     - 0.964
   * - Current-limit loop phase margin (ilim_loop)
     - 90.3 and 92.0 degrees
     - 90.2 and 91.9 degrees
   * - Bias start-up at -40, 27, 125 C (bias_startup)
     - 1.54, 1.55, 1.33 us
     - 1.53, 1.63, 1.55 us

The lower amplifier pole comes from the drawn wiring: the extraction puts
48 fF on OUT, 59 and 60 fF on the folding nodes and 60 fF on LEFT, against the
10 fF and 5 fF of the old estimates. In the drawn core the bias and the
amplifier share one supply pin, so ``bias_startup`` now reads the reference
current as its ILIM_BIAS copy, as ``core_startup`` does; the schematic column
above is the old bench, which read the bias block's own supply current. The
other corners have not been rerun on the extracted core.

Curves
------

.. figure:: wakeup_tt.png

   Wake-up at tt with the sequencer as transistors (``make wakeup``). The
   input current is held near 18 to 27 mA while VOUT ramps, and VIN sags
   through the 75 Ohm source before recovering.

.. figure:: psrr_tt.png

   Supply rejection at tt, 27 C, 5 mA (bench psrr).

.. figure:: loop_tt.png

   Loop gain from the Tian probe at tt, 1.8 V setting (bench stability). The
   crossover moves from about 1 kHz with no load to about 600 kHz at 5 mA.

Limits of this revision
-----------------------

The wake-up fails at ss_cold and ff_hot, the macro misbehaves when VCCD rises
last with EN tied to it, the current limit reads 33 mA at low VOUT, and the
limit loop's margin at ss_cold is unresolved. Each is listed, with what was
seen, in ``signoff/pending`` and ``doc/design_notes.rst``.
