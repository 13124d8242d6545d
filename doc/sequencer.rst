Sequencer testbench
===================

The wake-up sequencer (``rtl/baulo_seq.sv``) is checked in Icarus by a
self-checking testbench and a reset test, both in ``tb/``. The command
``python3 -m baulo.seqbench --netlist build/seq/baulo_seq_routed.v`` compiles and runs
them and prints the figures of the rows ``sequencer_bench`` (``failures``) and
``sequencer_reset`` (``unknown_outputs``). ``signoff sim signoff/baulo.toml
seq_bench`` runs the same command as the bench ``seq_bench``. It takes about
20 s, and it fails (no figure) when a compile or a run fails or a summary line
is missing.

Timing that the checks use
--------------------------

Every release passes two flops before it acts. With the default counts, BIAS
therefore starts on the 131st clock edge after the last of VIN_OK and VCCD_OK
rises with EN high (two flops, 128 counts, the state edge), or on the third edge
after EN rises once the count is done. SOFT is left on the fifth edge after
VOUT_OK rises (two flops, 2 steady cycles, the state edge), but never before 48
cycles in SOFT. PGOOD and the current limit follow a lost VOUT_OK on the third
edge. Because of that lag, VOUT_OK falling in the last two cycles of RUN still
gives one cycle of GOOD before SOFT.

The architecture says both that EN low clears every register and that EN low
does not restart the settle count. The RTL and the testbench follow the second:
EN clears the EN synchroniser and the state machine, and the supply flags clear
everything.

Checks
------

The testbench drives the RTL (or the netlist) and a cycle model of the
architecture's rules (``tb/baulo_seq_model.sv``) with the same inputs, at
300 kHz. Inputs change a quarter period after a rising edge, or in the low
phase. The outputs (bias_en, amp_en, ilim_en, tap, pgood) are compared with the
model in the low phase of every cycle and 20 ns after every input change, and
the intervals below are also measured on the outputs alone and compared with
the numbers above.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Check
     - Stimulus
     - Expected
   * - Wake-up
     - VCCD_OK, then VIN_OK with EN high; VOUT_OK after 96 cycles of SOFT
     - BIAS on edge 131, SOFT 8 cycles later, RUN 5 edges after VOUT_OK,
       GOOD 4 cycles later
   * - SOFT minimum
     - VOUT_OK back at once after it was lost in GOOD
     - RUN 48 cycles after SOFT was entered
   * - VOUT_OK pulses in SOFT
     - 1 and 2 cycles long, past the 48 cycles
     - 1 cycle leaves the limit on, 2 cycles releases it for one cycle
   * - VOUT_OK lost
     - in every state
     - back to SOFT on the third edge from RUN and GOOD, then SOFT for at
       least 96 cycles; no change elsewhere
   * - EN
     - low for 5 cycles, and a 20 ns glitch, in every state
     - enables low within 20 ns, BIAS on the third edge after EN returns
   * - EN during the settle count
     - EN low for 32 cycles in the middle of the count
     - BIAS still on edge 131
   * - VIN_OK and VCCD_OK
     - each low for 5 cycles in every state, and both lost while counting
     - enables low within 20 ns, BIAS 131 edges after the return
   * - One supply absent
     - VIN_OK low with VCCD_OK high, and the reverse, EN high (toggled
       while VIN_OK is low)
     - IDLE throughout, taps still decoded
   * - SEL
     - every code in every state
     - tap 001 for 00 and 11, 010 for 01, 100 for 10, within 20 ns
   * - Random inputs
     - 50,000 cycles, fixed seed, changes in either clock phase
     - outputs equal the model's
   * - Coverage
     - all of the above
     - every state change and every event above seen, else one failure each
   * - Reset test
     - four power-up orders from the unknown state (VCCD_OK last, VIN_OK last,
       both together, clock stopped), then EN, VIN_OK and VCCD_OK clears in
       every state, with the clock stopped in the fourth case
     - no x or z on any output after the first clear, enables low after each
       clear

Runs
----

The figures are the sums over five runs. The testbench runs with the default
counts and with short ones (VIN_SETTLE 5, BIAS 3, VOK 4, SOFT_MIN 6, RUN 9,
which makes VOUT_OK's steady time the longer SOFT condition). Both tests also
run on the routed netlist (``build/seq/baulo_seq_routed.v``, the one that
d_cosim and ``seq_transistor`` simulate) with the kit's functional cell models
and a unit delay, compiled as for d_cosim. The netlist runs matter for the reset test:
an RTL ``if`` on an unknown value takes its else branch, so an unreset register
can keep the outputs known in RTL. In a scratch copy with settle_done left out
of its reset, the RTL reset test counted no unknown output (its wake-ups
failed instead) while the netlist reset test counted 123,118.

Figures from ``signoff sim signoff/baulo.toml seq_bench --corner tt`` on the
Yosys netlist, before the flow; on the routed netlist the bench gives 0 and 0
as well:

.. list-table::
   :header-rows: 1

   * - Run
     - Design
     - Checks
     - Failed
     - Unknown outputs
   * - rtl
     - RTL, default counts
     - 57,549
     - 0
     -
   * - rtl_short_counts
     - RTL, short counts
     - 53,027
     - 0
     -
   * - rtl_reset
     - RTL
     -
     - 0
     - 0
   * - netlist
     - netlist
     - 57,549
     - 0
     -
   * - netlist_reset
     - netlist
     -
     - 0
     - 0

The planted fault ``seq_limit_before_steady``
(``tests/faults/seq_limit_before_steady.patch``) leaves SOFT on the
synchronised VOUT_OK alone, skipping its steady count. On a patched scratch
copy the RTL runs failed 263 checks (default counts) and 1,770 (short counts).
