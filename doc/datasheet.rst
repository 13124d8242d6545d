Baulo datasheet
===============

Baulo is a 5 mA PMOS series regulator for SKY130 that runs from the rectified,
stepped-down coupler voltage of an inductively powered sensor chip and makes a
1.8, 2.5 or 3.3 V rail into an external 1 uF capacitor. A shunt limiter holds
VIN below 5.5 V while the regulator is off, and a wake-up sequencer in
sky130_fd_sc_hd logic brings the output up under a current-limited soft start.

Every analog figure below comes from ngspice with the kit's models. The bias
and the error amplifier (``baulo_core``), the pass device with its
current-limit replica (``baulo_pass``), the follower (``baulo_buf``) and the
divider (``baulo_div``) are simulated from their extracted layout, the other
analog blocks from their schematics (transistors with junction areas and
estimated wire loads), and the sequencer as its routed netlist in Icarus
through d_cosim. That view is called "drawn blocks" in the tables, and
"extracted core" where a figure comes from an earlier run with only the core
drawn. Figures of the Verilog-A model say "model", the sequencer's logic
figures say which netlist they come from, and each table names the bench of
every figure.

Operation
---------

The error amplifier (a folded cascode with a PMOS input pair) compares the
divider tap with the 1.2 V reference and drives a PMOS source follower, which
drives the gate of the 4000 um pass device P1. The 1 uF output capacitor sets
the dominant pole. The amplifier's output load and the follower's current
source are both referenced to VIN, so the pass gate follows VIN ripple
(k = 0.93 to 0.96 over the corners), and P1 sees almost none of it as gate
drive. That gives 49 to 60 dB of rejection at 50 kHz with a loop gain that is
small there.

Power-up is handled by the sequencer. After VIN_OK and VCCD_OK it waits 128
cycles for the input filter, then on EN it enables the bias (with the current
limit armed) for 8 cycles, then the amplifier under the limit until VOUT-good
has held for 2 cycles and at least 48 cycles have passed, then releases the
limit and raises PGOOD 4 cycles later. During soft start P1 charges the output
at about 20 mA (17.7 to 21.4 mA over corners, VOUT 0.1 to 3.2 V): a replica of
P1, with its drain held at VOUT by a servo, is compared with VREF over a
res_high_po string, and the limit pulls the amplifier output up. The limit is
held fully on from ILIM_EN until AMP_EN, so soft start begins with P1 off and
the limit lets it on gradually.

Pins
----

The subcircuit is ``baulo_ldo VIN VOUT SENSE VREF VCCD VSS CLK EN SEL0 SEL1 PGOOD``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VIN
     - supply
     - 3.0 to 5.0 V (3.6 V minimum at the 3.3 V setting), clamped at 5.15 V
   * - VOUT
     - output
     - 1.8, 2.5 or 3.3 V, 0 to 5 mA
   * - SENSE
     - input
     - divider top, tied to VOUT at the load
   * - VREF
     - input
     - 1.2 V reference, present whenever VIN is
   * - VCCD, VSS
     - supply
     - 1.8 V logic supply (1.6 to 1.95 V) and common ground
   * - CLK
     - input, VCCD
     - 300 kHz clock
   * - EN
     - input, VCCD
     - enable; low is power-down, asynchronous
   * - SEL[1:0]
     - input, VCCD
     - static: 00 1.8 V, 01 2.5 V, 10 3.3 V, 11 1.8 V
   * - PGOOD
     - output, VCCD
     - high once the sequence has finished and VOUT is good

Operating conditions and application circuit
---------------------------------------------

VIN 3.0 to 5.0 V (3.6 V or more at the 3.3 V setting) from a source of 40 to
315 Ohm with up to 50 mV peak to peak of 50 kHz ripple, VCCD 1.6 to 1.95 V,
-40 to 125 C. EN may be high before VIN arrives: the sequencer waits 128
cycles (427 us) after VIN_OK and VCCD_OK rise before it starts.

The macro needs these parts outside it:

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Use
   * - Input filter, VIN to VSS
     - 4.7 uF (20 mOhm ESR simulated)
     - kept charged by the limiter while the regulator is off, and carries the
       wake-up charge
   * - Output capacitor, VOUT to VSS
     - 1 uF, 10 to 100 mOhm ESR
     - sets the dominant pole
   * - SENSE
     - tied to VOUT at the load
     - divider top
   * - VREF
     - 1.2 V from the chip's reference
     - amplifier, current limit and monitors; a load of 2.3 to 2.8 MOhm
       (0.43 to 0.52 uA) in the model bench's block runs

Characteristics
---------------

Corners are tt (tt, 4.0 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high R and C) and
ff_hot (ff, 5.0 V, 125 C, low R and C), each also at -40, 27 and 125 C where the
row asks for it. At the 3.3 V setting VIN is at least 3.6 V. Each figure is the
range over every corner, condition and sample that the row runs, from the
clean-clone ``.ci/run`` recorded in ``doc/runs.rst`` (commit 8bedbce). The last
column names the bench and the view. "Drawn blocks" is the core, the pass
device, the follower and the divider from their layout with the other analog
blocks as schematics and the sequencer's routed netlist in d_cosim, and
"schematic" means a bench that holds only schematic blocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Figure
     - Margin
     - Bench, view
   * - Output error
     - 2.5 V, 0 and 5 mA, 20 mismatch samples (360 runs)
     - within 3%
     - -0.60 to +1.07%
     - 1.93%
     - accuracy, drawn blocks
   * - Dropout
     - 5 mA, 3.3 V
     - 300 mV
     - 11.5 to 18.5 mV
     - 281 mV
     - dropout, drawn blocks
   * - Supply rejection
     - 50 kHz, 5 mA, all settings
     - 26 dB or more
     - 49.0 to 60.2 dB
     - 23.0 dB
     - psrr, drawn blocks
   * - Wake-up to 2%
     - 5 mA, 3.3 V, 75 Ohm source
     - 400 us
     - 217 to 266 us
     - 134 us
     - wakeup, drawn blocks
   * - Output error after PGOOD
     - 5 mA, 3.3 V, whole macro
     - 3%
     - 0.02 to 0.26%
     - 2.74%
     - wakeup, drawn blocks
   * - VIN while the limiter sinks 5 mA
     - EN low
     - 5.5 V
     - 5.167 to 5.189 V
     - 0.31 V
     - limiter, drawn blocks
   * - Quiescent current
     - tt, no load
     - 130 uA
     - 82.8 to 86.9 uA
     - 43 uA
     - quiescent, drawn blocks
   * - Power-down current
     - 125 C, VIN 5.0 V
     - 5 uA
     - 1.49 to 2.69 uA
     - 2.3 uA
     - powerdown, drawn blocks
   * - Input current peak (stretch)
     - wake-up, 5 mA, 3.3 V
     - 30 mA
     - 18.6 to 29.3 mA
     - 0.7 mA
     - wakeup, drawn blocks
   * - Line regulation (stretch)
     - 5 mA, VIN range
     - 0.5%
     - 0.087 to 0.133%
     - 0.37%
     - linereg, drawn blocks
   * - Phase margin
     - 0 to 5 mA, 10 and 100 mOhm ESR
     - 45 degrees
     - 63.4 to 90.1 degrees
     - 18.4 degrees
     - stability, drawn blocks
   * - Limiter loop phase margin
     - 40 to 315 Ohm, 0.5 and 5 mA
     - 45 degrees
     - 70.7 to 98.2 degrees
     - 25.7 degrees
     - limiter_loop, drawn blocks
   * - Bias start-up
     - to 10% of final current
     - 20 us
     - 1.33 to 2.80 us
     - 17.2 us
     - bias_startup, drawn blocks
   * - Model against transistors
     - VOUT, 0 to 5 mA, each setting
     - 10 mV
     - 0.28 to 0.82 mV
     - 9.2 mV
     - model, the model against the drawn blocks
   * - Sequencer bench failures
     - Icarus, every state and input
     - 0
     - 0
     - -
     - seq_bench, RTL and routed netlist
   * - Unknown outputs after reset
     - Icarus, every clear
     - 0
     - 0
     - -
     - seq_bench, RTL and routed netlist
   * - Setup slack
     - slow Liberty corner, 5% derate
     - 0 ns
     - 9.04 ns
     - 9.04 ns
     - seq_flow, routed layout in OpenSTA
   * - Hold slack
     - fast Liberty corner, 5% derate
     - 0 ns
     - 0.15 ns
     - 0.15 ns
     - seq_flow, routed layout in OpenSTA
   * - Router violations
     - stock sky130hd flow
     - 0
     - 0
     - -
     - seq_flow, router's report

The project's own rows, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Bench, view
   * - Ripple tracking k at 50 kHz
     - 0.45 or more
     - 0.933 to 0.965
     - amp, drawn blocks
   * - Current-limit loop phase margin, SOFT
     - 45 degrees
     - 73.3 to 92.8 degrees
     - ilim_loop, drawn blocks
   * - Regulation loop phase margin with the limit enabled
     - 45 degrees
     - 65.4 to 90.1 degrees
     - stability_soft, drawn blocks
   * - Current limit, VOUT 0.1 to 3.2 V, VIN 3.0 to 5.0 V
     - 16.5 to 24.5 mA
     - 17.7 to 21.4 mA
     - ilim_servo, drawn pass device
   * - Current-limit servo phase margins
     - 45 degrees
     - 65.8 to 87.0 degrees
     - ilim_servo, drawn pass device
   * - VIN current, VOUT and highest enable with VCCD absent
     - 5 uA, 0.1 V, 0.5 V
     - 1.85 uA, 0.09 mV, 0.38 V
     - powerdown_novccd, drawn blocks
   * - Monitor flags below VIN 2.6 V, VCCD 1.6 and 1.95 V
     - 0.1 V
     - under 0.2 uV
     - mon_flags, drawn blocks
   * - Sequencer as extracted kit transistors against Icarus
     - 0 bits
     - 0
     - seq_transistor, routed netlist as extracted cells
   * - Divider gain fitted for the model, each tap
     - within 0.2%
     - +0.182% (1.8 V tap)
     - model_divider (the fit's divider run), drawn divider
   * - Sequencer outputs with SEL and the flags tied from time 0, against
       their level at 40 us, over VCCD (run of b8b4e01)
     - 10%
     - under 0.0001%
     - seq_view, routed netlist in d_cosim
   * - Output error after PGOOD, 1.8 V setting, SEL tied low from time 0,
       tt (run of b8b4e01)
     - 3%
     - 0.125%
     - wakeup_sel_tied, drawn blocks
   * - Drawn core, bias start-up on the extracted core alone
     - 20 us
     - 0.67 to 1.91 us
     - core_startup, extracted core alone
   * - Drawn pass device, P1 over the replica at about 20 mA
     - 980 to 1020
     - 996.8 to 997.6
     - pass_replica, extracted pass device with wire resistance
   * - Drawn follower, gate pole with 6.5 pF
     - 2 MHz or more
     - 7.73 to 11.68 MHz
     - buf_pole, extracted follower alone
   * - Drawn divider, each tap against the setting over VREF
     - within 0.2%
     - +0.182 to +0.182%
     - div_ratio, extracted divider alone

Five faults are planted in copies of the project by ``signoff run``, and each
is caught: the reference string of the current limit one unit short (the
current_limit row fails; 25.3 to 26.9 mA at tt in a scratch run), the 3.3 V
divider tap one unit off (the copy's divider is drawn and extracted again from
the slipped schematic, and the model's fitted divider gain reads -0.990 to
-0.990% at the three corners, so its row fails), the sequencer leaving SOFT before
VOUT_OK has been steady (seq_bench fails), the d_cosim view handing its
outputs on from time 0 (the view's row reads 100% in the flags-low runs), and
the input pair's well left untied in the drawn core (LVS fails).

Drawn core
----------

The bias and the error amplifier are drawn as one cell, ``baulo_core``
(116.5 x 197.2 um, 22,973 um2), by ``layout/baulo_core.py``. The script reads
W and L from the sizing tables (``baulo/sizing.py``, ``baulo/sizes``) and the
nets from ``spice/baulo_core.sp``, so ``make build`` carries a resize into the
GDS. Every regulator bench simulates the extracted netlist (Magic,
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

When the core was first drawn, the regulator benches at tt gave, on the
schematic before the core was drawn and on the extracted core (``signoff sim signoff/baulo.toml BENCH --corner tt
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
table under Characteristics holds every corner on the extracted core.

Drawn regulation path
---------------------

The blocks whose layout loads the regulation loop are drawn too, each by its
own gdstk script in ``layout/`` that reads W and L from the sizing tables and
the nets from the block's subcircuit, with the row, ring and contact drawing
shared in ``layout/drawing.py``. Every regulator bench simulates them from
Magic's extraction with the fingers folded back into the schematic's instances
(``baulo/fold.py``), and each has its own configuration of kind analog with
DRC in both decks, LVS and one row on the block alone.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Drawn transistors, folded
     - Wiring
     - Row on the block alone
   * - ``baulo_core`` (bias, amplifier)
     - 116.5 x 197.2 um
     - 137 fingers, 40 instances
     - 1,077 fF
     - core_bias_startup, 0.67 to 1.91 us (20 us at most)
   * - ``baulo_pass`` (P1, replica, disable switches)
     - 99.3 x 115.0 um
     - 1,005 fingers, 5 instances
     - 3,208 fF
     - pass_replica_ratio, 996.8 to 997.6 (980 to 1020), with wire
       resistance
   * - ``baulo_buf`` (follower)
     - 64.0 x 29.6 um
     - 36 fingers, 2 instances
     - 167 fF
     - buf_gate_pole, 7.73 to 11.68 MHz (2 MHz or more)
   * - ``baulo_div`` (divider, tap switches)
     - 103.9 x 58.7 um
     - 3 switches, 275 units and 25 dummies
     - 295 fF
     - div_tap_ratio, +0.1822 to +0.1824% (within 0.2%)

The sizes are the GDS bounding boxes, the device counts and the wiring come
from the folded netlists that ``make build`` writes, and the rows are the
blocks' own configurations (``signoff run signoff/baulo_<block>.toml``).

.. figure:: layout_pass.png

   ``baulo_pass``: P1 as 50 ring groups of 20 fingers in 10 rows of 5, the
   replica in a channel at the array's centre between shorted dummies, the
   pull-ups and the discharge switch in two rows below.

P1's 1,000 fingers of 4 um by 0.5 um are 50 well-tap groups of 20, as the
schematic's instance of 20 fingers with m=50 describes them. VOUT is a met2
plane and VIN a met3 plane over the whole array, each 94 um wide, with a feed
bar along one edge. The width follows the limit current held in soft start at
125 C (24.5 mA, 30 mA allowed for). The kit's technology LEF for the hd cells
(its met2 and met3 layers, DCCURRENTDENSITY AVERAGE) allows 2.8 mA/um on met2
and 6.8 mA/um on met3 at 90 C; derated to 125 C by Black's law (n = 2,
Ea = 0.9 eV, a factor of 0.28) that is 0.79 and 1.9 mA/um, so 30 mA needs
38 um of met2 and 16 um of met3. The replica sits at the electrical centre of the VIN plane; on the
rc extraction at tt with P1 at 23.7 mA every finger's source lies between
0.5 mV below and 1.0 mV above the replica's, inside the 2 mV allowed at
24.5 mA. The servo's VOUT sense is a 0.5 um met1 line of its own from the
VOUT plane beside the replica to a second VOUT label at the right edge.

.. figure:: layout_buf.png

   ``baulo_buf``: the follower (16 fingers of 7.42 um) in its own n-well on
   OUT, and its current source (20 fingers of 6.77 um by 2 um between
   dummies) in the VBP family's orientation on VIN.

.. figure:: layout_div.png

   ``baulo_div``: 275 unit bars in 12 columns of 23 with a dummy row above
   and below each column, the tap switches under their nodes, and FB in met3
   between VSS tracks over a VSS met2 plate.

The divider's units are one bar each (w 1 um, l 3.3 um) with identical heads,
joined in met1 only, so no unit carries a poly turn. The taps (units 100, 132
and 183) fall in columns 4, 5 and 7 within 16 um of the bottom row, and each
switch sits under its node. FB carries 9.5 fF of wiring, 9.3 fF of it to VSS
and 0.12 fF to the three tap enables.

Regulator figures at tt with the schematics and with the four drawn blocks
(``signoff sim signoff/baulo.toml BENCH --corner tt``, with and without
``--schematic``; accuracy is one nominal run without mismatch at 27 C and
5 mA):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Drawn blocks
   * - Output error, 2.5 V, 5 mA (accuracy)
     - -0.066%
     - -0.074%
   * - Dropout, 3.3 V, 5 mA (dropout)
     - 14.41 mV
     - 14.58 mV
   * - Supply rejection at 50 kHz, 27 and 125 C, 6 runs (psrr)
     - 53.45 to 60.81 dB
     - 52.96 to 60.22 dB
   * - Phase margin, 18 runs (stability)
     - 70.9 to 90.1 degrees
     - 64.1 to 90.1 degrees
   * - Amplifier gain and pole (amp)
     - 39.73 dB, 3.19 MHz
     - 39.55 dB, 1.99 MHz
   * - Gate pole (amp)
     - 16.3 MHz
     - 13.8 MHz
   * - Ripple tracking k (amp)
     - 0.966
     - 0.965
   * - Current limit at VOUT 0.1 V, VIN 3.0, 3.6 and 5.0 V (ilim_servo)
     - 19.48, 19.67, 20.10 mA
     - 19.47, 19.67, 20.10 mA
   * - Current limit at VOUT 3.2 V, VIN 3.6 and 5.0 V (ilim_servo)
     - 19.01, 19.55 mA
     - 19.01, 19.55 mA

The schematic column has every block as its schematic, the core included; at
-40 C three of its nine rejection runs landed at VOUT = 0 from the schematic's
starting guess, which holds only the nodes that both views share, so the row
compares 27 and 125 C. The lowest phase margin falls from 70.9 to 64.1
degrees at 1.8 V and 5 mA with 10 mOhm, as the drawn wiring lowers the
amplifier's output pole and the gate pole; the table under Characteristics
holds every corner.

The wiring on the loop's high-impedance nodes, from the folded netlists, is
754 fF on GATE in ``baulo_pass`` and 74 fF on the follower's output in
``baulo_buf`` (0.83 pF in all, against P1's 5 to 6.5 pF of gate), 27 fF on FB
in ``baulo_core`` and 9.5 fF in ``baulo_div``, and 48 fF on the amplifier
output in ``baulo_core``. The schematic's estimate on FB was 10 fF. Between the
blocks the nets are still ideal wires until the analog top is drawn.

Curves
------

.. figure:: wakeup_tt.png

   Wake-up at tt (bench wakeup in the clean-clone CI run). EN rises at 470 us,
   the bias at the second clock edge after it, and the amplifier 8 cycles
   later. P1 then charges the output at the current limit while VIN sags
   through the 75 Ohm source, and PGOOD rises once VOUT has been good.

.. figure:: psrr_tt.png

   Supply rejection at tt, 27 C, 5 mA (bench psrr, same run).

.. figure:: loop_tt.png

   Loop gain from the Tian probe at tt, 1.8 V setting, 10 mOhm (bench
   stability, same run). The crossover moves from about 1 kHz with no load to
   about 600 kHz at 5 mA.

.. figure:: dropout.png

   VOUT against VIN at the 3.3 V setting and 5 mA, with VIN falling at
   0.5 V/ms (bench dropout, same run). The row's figure is read where VOUT is
   1% below its value at 5.0 V, and its operating point is solved there.

.. figure:: linereg_tt.png

   Change of VOUT from its value at VIN 5.0 V at tt, 5 mA (bench linereg, same
   run). The curve is the falling-VIN transient, so the output capacitor's
   0.5 mA is in it; the row's figure comes from operating points at both
   ends. The 3.3 V setting leaves regulation near 3.35 V.

.. figure:: limiter.png

   VIN against the current forced into the pin with the regulator off (bench
   limiter_curve, ``make curves``).

Verilog-A model
---------------

``model/baulo_ldo.va`` is a behavioural model of ``baulo_analog`` for
OpenVAF, with its analog pins and control inputs (VIN VOUT SENSE VREF VCCD VSS
BIAS_EN AMP_EN ILIM_EN TAP0 TAP1 TAP2). It covers regulation from no load to
5 mA at each setting, dropout, load and line regulation, the supply rejection
with its pole, the quiescent and reference currents, and power-down (P1 off,
VOUT discharged). It has no current limit, limiter or monitors, so it does not
cover wake-up, the clamp or the flags, and ILIM_EN does nothing in it. It is
continuous-time only.

The model reads as follows. The amplifier and follower set P1's gate to
``track VIN + offset + gain (FB - VREF)`` between a floor and VIN less a
headroom, and P1's VSG follows that target through one pole. FB is the fitted
ratio of the selected tap times SENSE. P1 is an EKV interpolation with DIBL,
output conductance and mobility reduction, so it holds both the triode region
of dropout and the subthreshold current at no load. Its parameters are fitted
at each corner, in the same run, from block simulations: P1's I-V
(``baulo_pass``), the amplifier and follower loaded by P1 and the divider
(gain and offset from closed-loop operating points at two VIN and eight loads,
k at 50 kHz and the pole from open-loop AC, the gate's range with FB held
100 mV off VREF), each divider tap (``baulo_div``), and the supply currents of
the core, the follower, the limiter, the monitors and the level shifters.

The ``model`` bench then runs the model and the transistors in the same bench
rig (75 Ohm source, 4.7 uF filter, 1 uF load) at eight loads from 0 to 5 mA
at each setting and the corner's VIN (3.6 V at the 3.3 V setting at ss_cold).
The transistor points are operating points from the project's starting guess,
and a run that falls back to a transient operating point fails. From
``signoff sim signoff/baulo.toml model`` at each corner (model against the
extracted core with the other blocks as schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst VOUT difference, 24 points (row, at most 10 mV)
     - 0.29 mV
     - 0.84 mV
     - 0.30 mV
   * - Worst VIN current difference at no load
     - 0.14 uA
     - 0.20 uA
     - 0.47 uA
   * - Worst rejection difference at 50 kHz, 5 mA
     - 0.5 dB
     - 1.0 dB
     - 2.4 dB
   * - Fitted gain, FB to gate
     - 95.9
     - 88.2
     - 101.4
   * - Fitted k at 50 kHz
     - 0.963
     - 0.933
     - 0.943
   * - Fitted pole
     - 2.06 MHz
     - 1.77 MHz
     - 2.46 MHz
   * - Fitted P1 threshold and slope factor
     - 0.967 V, 1.80
     - 1.114 V, 1.83
     - 0.789 V, 1.79
   * - Divider gain error at the 1.8 V tap (row, within 0.2%)
     - +0.182%
     - +0.182%
     - +0.182%
   * - Quiescent current of the model at the corner's VIN (iloop + ion)
     - 77.4 uA
     - 49.7 uA
     - 126.8 uA

The divider row holds each fitted tap to the setting over VREF (1.5, 2.083
and 2.75). The 2.5 and 3.3 V taps are exact ratios of the 275-unit string, and
the 1.8 V tap (183 units) sits 0.18% high. A tap one unit off moves its gain by
0.55 to 1%, which the model itself would follow without a difference from the
transistors, so this row is what catches it. The records too long for CI (line
and load steps over the VIN range, 20 ms of ripple) are run on the model by
``make model-records`` and kept in ``doc/runs.rst``.

Limits of this revision
-----------------------

At the resistor crossings (ss, -40 C with low resistors, and ff, 125 C with
high ones) the current limit reads 15.3 to 25.2 mA, outside its 16.5 to
24.5 mA window, because the reference is VREF over one res_high_po string.
Three attempts (``doc/runs.rst``) show that only a trimmed or external
reference would meet it there.

The Verilog-A model has no current limit, limiter or monitors, so it stands in
for the transistors in regulation and power-down only, not in a wake-up.

Each open item is listed, with what was seen, in ``signoff/pending``.
