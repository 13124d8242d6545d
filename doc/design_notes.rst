Design notes
============

Each design failure met while building Baulo, with its cause and the
fix. Figures are from the schematic at tt unless a corner is named.

Circuits
--------

Bias start-up only on the enable edge
   The first start-up kicked the beta-multiplier through a 200 fF capacitor on
   the BIAS_EN_H edge. A DC operating point has no edge, so a third of the
   accuracy samples solved with the core in its zero-current state, and a slow
   VIN ramp with the enable already high would have done the same on silicon.
   The kick is now held by four series W/L 0.42/20 PMOS from VIN (about
   0.5 uA while enabled, none in power-down) and released by a 10 um NMOS on
   VBN once the core conducts.

VCCD-present release delay without a DC path
   The monitor delayed VOK with a 60 nA PMOS source charging 0.1 pF. In DC that
   node is held only by the source's output conductance and an off NMOS, and
   Newton failed on most mismatch samples of the whole macro (bisected by
   replacing one block at a time: only an ideal VOK converged every sample).
   The delay was removed. The node is now a plain inverter, and the sequencer
   still releases its registers two clock cycles after VCCD_OK rises, through
   its own synchroniser.

Monitor dividers off by one unit
   The VCCD and VREF dividers of the first monitor left their second unit
   unconnected, so VOUT-good tripped at FB = VREF. The node names were fixed;
   the trip is now 0.9425 VREF.

Amplifier offset from the output resistor
   Tying the gain-setting resistor string to VIN and cancelling its current
   with a bias-tracking sink left 12 to 15 mV of offset over corners. Its far
   end now sits on REP, two PMOS diodes that copy VSG of P1 plus the follower,
   so the string carries almost no DC current (offset within 1.3 mV). The copy
   diodes first had their body on the drain, forward-biasing the well; the body
   now goes to the source.

Pass device as one wide instance
   P1 written as one ``w=4000 nf=1000`` device found no model, because the kit
   bins on total width up to 1010 um. It was four instances of ``w=1000 nf=250``
   (see below for the 50 it is now). ngspice picks the bin of such an instance
   by its finger width, so one finger of P1 and the current-limit replica
   (``w=4``) use the same bin (``phv_model.28``).

Current-limit replica ratio
   With the replica drain held near 1.8 V while P1 sees VIN - VOUT, the ratio
   was 1470 at VOUT 3.2 V. A PMOS cascode with a VOUT level shift brought it to
   about 1000 at 3.2 V, but it could not take the replica drain below one VSG
   (1.70 V at tt, 1.77 V at ss_cold), and the replica current flowed into an
   NMOS diode stack near 1 V, so the limit read 33 mA at VOUT 0.1 V and the
   wake-up input peak was 43.7 mA. The replica drain is now held at VOUT by a
   servo into ten NMOS sink units, with complementary input pairs so that it
   works from VOUT 0.1 V to within 0.4 V of VIN. At VOUT 0.1 V the sinks are in
   triode, where no mirror of them is exact, so the reference current flows
   into ten identical units held at VOUT by a second servo of the same design,
   and one unit on each gate compares the two. The replica drain now sits
   within 2 mV of VOUT, and the limit is 17.6 to 21.5 mA over VOUT 0.1 to 3.2 V,
   VIN 3.0 to 5.0 V and the three corners. The mirror that feeds the reference
   servo is cascoded at its diodes' VSD, because its own output resistance
   moved the reference by 8% (L = 4 um) to 20% (L = 1 um) over VSD 0.4 to
   4.9 V.

Current-limit mirrors
   A 10:1 mirror with unequal widths gave 2.86 uA instead of 2 uA because the
   kit's models are binned on width. The mirrors are now built from identical
   unit instances (20:1).

Current-limit loop stability
   With a shunt capacitor at the comparison node the limit loop had 8 degrees
   at 4.9 MHz. A 5 pF Miller capacitor from the comparison node to the
   amplifier output, through a PMOS switch that opens in RUN, gave 90 degrees
   at 0.17 MHz at tt.

Miller switch off at ss_cold
   At ss_cold the limit loop bench read -30 and -38 degrees with the loop gain
   above 1 up to 33 to 42 MHz, and baulo_analog in soft start rang at 22 MHz
   (VOUT 0.1 V) and 12 MHz (VOUT 3.2 V). It was real: the PMOS switch of the
   Miller capacitor had its body on VIN while the amplifier output sat at 1.1
   to 1.2 V, and measured 27 GOhm there, so the capacitor floated. An NMOS
   beside it made a transmission gate (at most 12 kOhm at ss, -40 C, VIN
   3.0 V) and gave 87.0 to 88.3 degrees at ss_cold. The switch has since been
   replaced by the follower below.

Regulation loop with the limit enabled
   In SOFT the 5 pF Miller capacitor stayed on the amplifier output while the
   limit was idle, because its other end, the comparison node, then sits at
   VIN. The regulation loop had 45.4 and 46.3 degrees at tt (1.8 and 3.3 V,
   5 mA), and at ss_cold the 3.3 V output burst between 0.1 and 42 mA every 6
   to 8 us in the soft-start case. The capacitor is now driven from a PMOS
   follower of the amplifier output (20 uA in SOFT, none in RUN), which hides
   it from the regulation loop and needs no switch. SOFT now gives 71.3 to
   93.5 degrees over the 54 points of the phase-margin row, and the limit loop
   74.1 to 93.0 degrees.

Pass device in four instances
   P1 was four instances of 250 fingers. The kit's body resistance is fixed
   per instance, so at VSD 4.9 V, where the model's impact-ionization current
   is up to four times the channel current, each instance debiased its own
   well and carried 1.3 to 1.8 times the current of the same fingers in small
   groups. No replica can follow that, and the limit read 26.8 mA (tt) and
   30.2 mA (ff_hot) at VIN 5.0 V and VOUT 0.1 V. P1 is now 50 groups of 20
   fingers, one per well-tap group, which is also how it will be drawn. In
   the netlist the group is one instance with m=50 (see "Simulation time").

Current-limit servo loops
   Opened at the servo output, the replica-drain servo showed no 0 dB
   crossing, because its Miller capacitor, from the output to the sense node,
   closes a second loop through the amplifier that the probe leaves shut.
   Each servo's sense input is now a port of its own, joined in baulo_analog,
   and the bench opens the loop there. The reference servo first had one sink
   unit at 2 uA with the same 1 pF, and its non-dominant pole left 11.5 to
   32 degrees; it now has ten units at 20 uA, like the replica side, and both
   servos have 66 to 87 degrees.

Level shifter during a VIN ramp with VCCD absent
   With VIN ramping in 10 us and VCCD at 0, OUT follows VIN to 0.38 V (tt) and
   0.61 V (ss_cold) near VIN 0.9 V before the VOK gate takes hold. This stays
   below every downstream threshold and is not fixed. The R4 row holds the
   highest enable to 0.5 V (0.44 V at tt, -40 C).

Sequencer registers flipping as kit transistors
   The whole-macro transients first simulated the sequencer as the kit's hd
   cell netlists, which carry no junction areas and no wire capacitance. Their
   latch nodes then hold almost no charge, and at time steps of nanoseconds
   ngspice solves a switching latch in one step and can land in either state.
   At ss, -40 C and VCCD 1.6 V every dfrtp's master node fell in one 2 ns step
   when EN released the clear with CLK high, so the sequencer never left IDLE
   at ss_cold. At tt the settle counter read 246 straight after reset, at
   ff_hot BIAS_EN, AMP_EN and ILIM_EN all dropped at the SOFT to RUN edge, and
   with VCCD rising last the registers ran into RUN without the settle count
   (749 mA input peak). The netlist itself is right: in Icarus with the kit's
   Verilog models it steps through the settle count, BIAS, SOFT, RUN and GOOD
   as the RTL does. The whole-macro benches now run
   the synthesised netlist in Icarus through d_cosim, with the kit's hd buffer
   as extracted transistors on each output, and fail if any sequencer output
   is unknown after VCCD_OK rises. The transistor view takes every cell from
   ``signoff extract`` and runs at reltol 1e-4 and trtol 1 in its own bench,
   ``seq_transistor``, which compares it with the same netlist in Icarus once a
   clock cycle. With both, the wake-up meets its row at every corner (225 us at
   tt, 236 us at ss_cold, 191 us at ff_hot), the ff_hot run no longer loses P1
   at 700 us, and with VCCD rising last (``make wakeup-vccd``) the input peaks
   at 42.0 mA at tt and PGOOD rises. At tt, ss_cold and ff_hot the transistor
   view matched Icarus in every bit of all 33 samples, including VCCD rising
   with EN tied high and EN released in either clock phase. Its five cases
   take 626 to 694 s of ngspice CPU at each corner, about 13 s a clock edge.

   In Icarus the flops' state starts unknown, as the extracted cells' does.
   The comparison therefore reaches each preset state by clocking the netlist
   from a VCCD_OK pulse, and gives the transistor view the same state through
   ``.ic`` on each flop's slave latch and Q. The kit's Verilog flops are
   compiled with a 1 ns clock-to-Q (``UNIT_DELAY``), so that no register can
   take a neighbour's new value on the same edge.

Monitor flags high with VIN absent
   Each VCCD-side flag was one VCCD inverter from the inverted VIN-side node.
   With VCCD present and VIN below about 0.8 V every VIN-side node sits near
   0 V, so the inverter read it as high and VIN_OK, VOUT_OK and VCCD_OK all sat
   at VCCD: the sequencer would have run to GOOD with VOUT at 0 V. Each flag is
   now two VCCD inverters from the true VIN-side node (VIN_OK_H, VOUT_OK_H,
   VOK). The VCCD comparator runs from VIN and reads VCCD as present from well
   below UVLO (VCCD_OK reached 1.6 V with VIN under 2.6 V in the first run of
   the new ``mon_flags`` bench), so VCCD_OK is also taken with VIN_OK_H through
   a NAND on VCCD. The highest flag below VIN 2.6 V is now under 0.2 uV at
   every corner and both ends of the VCCD range, and VIN_OK rises at
   VIN 2.88 V.

Inrush at the start of soft start
   The whole-macro wake-up drew 306 mA (tt), 403 mA (ss_cold) and 391 mA
   (ff_hot) for about 0.4 us as AMP_EN rose, with VOUT at 0 V, and then the
   limit held 20 mA. The soft-start bench at VOUT 0 V shows why. While the
   limit was idle its comparison node CMP sat at VIN, and the Miller follower
   EF sat at VIN too, because EAOUT was held there. When the amplifier came
   on, EAOUT fell at its slew rate (about 150 V/us) through one VSG of the
   follower XEF before EF and CMP moved at all, and through another VSG of
   the pull-up XPU before it conducted. By then P1's gate was 1.4 V below VIN.
   At VOUT 0 V the reference servo also cannot hold its sinks' drain at VOUT,
   so GR wound up to 1.4 to 1.8 V, XKR asked for tens of uA, and XCDM held CMP
   up against the Miller capacitor: EAOUT then fell at 5 V/us where the
   Miller capacitor alone allows about 0.4 V/us.

   CMP is now held at VSS from ILIM_EN until AMP_EN (two 0.42 um NMOS in
   series, gated by AMP_EN_HB and ILIM_EN_H, so no path in power-down or in
   RUN). Soft start therefore begins with the pull-up fully on, and XCDM
   releases P1 at the rate it charges the Miller capacitor. Each side of the
   comparison mirror has two PBI units in its source, which cap it at 5 uA
   and sit in triode at the nominal 2 uA. The first attempt put two NBI units
   in series with XKR's drain instead, which halved the limit to 10 mA,
   because their source was not at VSS. The input peak is now 20.3 mA (tt),
   18.6 mA (ss_cold) and 29.3 mA (ff_hot), the last a short overshoot at
   516 us as the limit first engages, with VOUT near 0.05 V. Near VOUT 0 V the
   limit now sits below 20 mA (3 to 16 mA at tt) until VOUT passes about
   50 mV, which costs the wake-up 8 to 27 us. The ff_hot peak is the
   reference servo unwinding from GR 1.5 V as VOUT passes 50 mV, while the
   capped mirror still allows up to 2.5 times the reference (24.3 mA at 11 us
   in the soft-start bench at VOUT 0 V, against 21.6 mA once settled). The
   315 Ohm case and the ss_cold oscillation seen in soft start with 75 Ohm
   have not been rerun.

Current limit at the resistor crossings (open)
   At ss, -40 C with low resistors the limit reads 23.5 to 25.2 mA (25.2 at
   VIN 5.0 V, VOUT 0.1 V), and at ff, 125 C with high resistors 15.3 to
   16.0 mA. The circuit before the soft-start change read the same within
   0.04 mA at VIN 5.0 V. The reference is VREF over 60 k of res_high_po,
   whose sheet is 277, 325 and 370 Ohm/sq at the low, typical and high
   corners, and whose body takes the generic poly's tc1 of +0.514e-3/K in the
   kit's combined models. That alone spans about 1.46 to 1, against 1.48 to 1
   for the limit's window. The kit's other resistors that the project may use
   (generic poly, diffusion, wells, metals) also have a positive tc1 there,
   so no mix of them cancels the drift, and none touches the sheet spread.
   Two experiments in doc/runs.rst go further: with the drift cancelled
   exactly the limit still reads 16.04 to 24.31 mA, and also centred 16.32
   to 24.73 mA. The window needs a trimmed or external reference, so the
   limit is not changed.

Layout
------

Contact cuts off the 5 nm grid
   The first GDS of baulo_core failed both DRC decks on several hundred cuts
   (KLayout licon.2, licon.3, ct.1, ct.2, via.1a and via2.1a, Magic licon.1,
   licon.2 and mcon.2). Each cut was centred in its strip and then rounded
   edge by edge, so a centre that fell between grid points gave 0.165 or
   0.175 um cuts and 0.165 um gaps. The script now snaps a cut's centre before
   adding the half size, and lays a line of cuts from one snapped centre at an
   exact pitch. Both decks then passed with no violation.

Divider dummies in series
   The first LVS of baulo_div found 6 res_high_po against 4 after merging and
   an unmatched net. The dummy rows above and below each column were joined
   head to head across the column gaps, as the string's own columns are, so
   each dummy row became a series chain between the two sides of the ring
   with its inner heads floating. One met1 line now runs along each dummy row
   from ring to ring, which puts both heads of every dummy on VSS, and LVS
   drops them as shorted dummies.

Divider taps apart
   The taps are 83 units apart along the string, so no fold brings all three
   to one edge. With 23 units a column they land within 16 um of the bottom
   row, in columns 4 to 7, and each switch sits under its node. FB then runs
   29 um in met3 between VSS tracks over a VSS met2 plate, with 9.5 fF of
   wiring, 9.3 fF of it to VSS.

Notches between via pads on the pass device
   Two via1 pads 0.32 um wide on a 0.23 um met1 strip left 0.03 um notches in
   baulo_pass (1,106 met1 errors in KLayout, 8,848 in Magic). One pad now
   covers all the via1 cuts of a strip.

Pass device port on the sense line
   Signoff's rc extraction takes a net's first label as its port, and labels
   are read met1 first. The replica bench then drove P1's 20 mA through the
   0.5 um VOUT sense line, about 0.24 V of drop, and the ratio read 939 at tt.
   The feed bar's VOUT label is now written first, so the port sits on the
   feed bar and the sense line stays a sense line.

Replica contact drop
   The ratio first read 986 at tt on the rc extraction. P1's source and drain
   strips each feed two fingers and the replica's feed one, so with p+ licons
   at 585 Ohm a cut the replica saw half of P1's contact drop, 1.6 mV less.
   Every fifth licon (3 of 11) is now on the replica's strips, and the ratio
   reads 997 at every corner.

Replica ratio and the kit's body network
   On the rc extraction, where Magic writes each of P1's 1,000 fingers as its
   own device, the replica ratio reads 996.8 to 997.6 at every corner. The
   schematic, with P1 as 50 units of 20 fingers, reads 1000 to 1002 at tt,
   1016 to 1022 at ss_cold and 984 to 987 at ff_hot. The kit's
   g5v0d10v5 subcircuit has one body network an instance, so a 20-finger
   unit carries 20 fingers' well current through it, and at VSD above 3 V the
   impact ionization current then moves P1 against the one-finger replica.
   The folded view that the regulator benches simulate keeps P1 as the
   schematic's 50 units (each drawn group is one well-tap ring), so it carries
   the schematic's spread, and the current_limit row holds it.


Simulation
----------

Simulation time
   The kit's g5v0d10v5 devices are subcircuits that carry their own model
   cards, and in the whole-macro benches ngspice spent most of a run's time
   evaluating them: P1 was 50 instances, and the current limit's reference
   mirror, its two sinks and their mirror 60 more, each a unit repeated on the
   same nets. Each repeated unit is now one instance with m (the repeat) and
   mult (which the kit uses to draw the mismatch of the whole device rather
   than of one unit). At tt a 20-unit mirror as one instance with m=20 gives
   the same drain current to the printed digit as 20 instances, and the
   accuracy (tt), current-limit (tt, 12 points) and headroom (ss_cold) figures
   printed the same digits before and after. The accuracy start-up run fell from 9.2 s to 6.5 s, and
   its operating point from 3.1 s to 2.4 s. A 20 us step after settling
   (from 5 us) halves the start-up run again and moves VOUT by 1 uV.

   The power-down case with VCCD absent took 8.7 minutes at 125 C, nearly all
   of it in two operating points at VIN = 0 (one before the transient and the
   transient's own), each solved by gmin stepping. With VIN and VCCD at 0 every
   node of a discharged macro sits at 0 V, so the transient now starts from that
   state (uic, control pins and the rig's starting guess at 0) and takes about
   a minute. Its figures match: 1.848 uA, 0.089 mV and 0.387 V against 1.848
   uA, 0.089 mV and 0.383 V.

   The sequencer's transistor bench ran its five cases side by side inside
   one signoff run, so that a corner took as long as its longest case
   (soft_46, 248 s of CPU at tt) rather than the sum (717 s). That put five
   ngspice runs on a core that signoff counted as one, and with both
   configurations running the load reached 20 on 8 cores. Each case is now a
   run of its own in the row (``seqcase``), which signoff schedules with the
   other runs.

CPU time under an overloaded machine
   The CPU time of one accuracy run at tt was 2.6 s alone and with eight
   copies side by side on the 8 cores, but 6 to 10 s while the machine
   carried more runnable processes than cores (the first CI figures and the
   review's 10.0 s). ``make check`` now runs the regulator's configuration on
   every core but one and the drawn blocks' configurations one after another
   on the last, and the starting guess leaves two cores to the flow that
   ``make -j4 build`` may run beside it.

Accuracy from the starting guess
   The accuracy runs spent most of their 2 ms start-up waiting for the input
   filter (4.7 uF behind 75 Ohm, 353 us) to bring VIN to the corner's value,
   and each then needed a second ngspice run for the ``.op``, which loads the
   kit's models again (1.4 s). A start-up through 40 Ohm settled by 1 ms and
   saved about 40% of the transient. Newton from the corner's starting guess
   at the full VIN, with a 100 us transient from that point, gave the same
   figure as the start-up in every one of the 358 runs compared (to the
   fourth decimal of a percent), but landed at VOUT = 0 in 2 of 360 samples
   (tt, -40 C, 5 mA) after gmin stepping, and needed gmin stepping in 3
   more. The accuracy deck now takes that path, holds the operating point to
   the transient's end, and hands a run whose state is off the setting (or
   whose Newton fell back to a transient operating point) to the old
   start-up from 0.6 V, without the guess, with the ``.op`` from its end in
   a third run. In the runs so far the operating point and the transient's
   end agree to the printed digit, so in this path the check shows that the
   point is one the circuit keeps, while the state check (VOUT within 5% of
   the setting, 20 to 400 uA above the load) catches a wrong solution.

Divider fault on the drawn divider
   The first clean-clone run with the divider drawn missed its planted fault
   (the 3.3 V tap one unit up the string). The patch moves the switch in the
   schematic, and signoff refused the copy's folded netlist, which still came
   from the unpatched layout. The fault now draws, extracts and folds the
   divider again from the slipped schematic, as a designer's slip would reach
   the layout through the script. Its model runs then stopped on a
   ``.nodeset`` for ``xdiv.n100``, a node that the slipped extraction no
   longer has (it lies inside a merged series pair). The starting guess now
   leaves out the divider's inner nodes, since its string is linear and
   Newton needs no guess there, and the fault reads -0.990% against the
   0.2% row at every corner.

Folded extraction
   Magic writes every finger as its own device, so P1 alone came out as 1,000
   kit subcircuits and the core's 50 devices as 167. ``baulo/fold.py`` gathers
   the fingers with the same model, length and terminals and shares them out
   among the schematic's instances on those nets by width, so that matched
   units drawn on one set of nets (the bias's K = 4 units, XMN2A to XMN2D)
   keep a mismatch draw each; each instance keeps its m and mult, and its
   width, finger count and junction areas come from the drawn fingers. Shorted
   dummies, resistors and every capacitor stay as Magic wrote them. The
   follower's gate-pole bench gives 9.7256 MHz on the folded netlist and 9.73
   MHz on Magic's at tt, and its current 25.504 uA both ways. ``signoff
   extract`` refuses to run while a configuration names an ``extracted`` file
   that does not exist yet, so the build extracts with ``-D folded=``, which
   empties the key.

Start-up ramps from 0 V with the extracted core
   Once the core was simulated from its extraction, a supply ramp from 0 V
   at ff_hot took ngspice to sub-ns steps while VIN was within a few tens of
   mV of 0 V: 9,400 points in the first 20 us of the start-up that makes the
   starting guess, and more than 10 minutes for one accuracy run. The nodes
   that chatter are the core's start-up pull-up chain and other
   subthreshold nodes with a few aF of wiring. Gear integration, a larger
   vntol or abstol, or gmin did not help. The start-up benches now ramp from
   0.6 V, below every threshold of the 5 V devices (50 us in 3.5 s), and the
   monitor-flag bench reads VIN 0 to 0.5 V from operating points and ramps
   from 0.6 V.

DC figures from the transient's end state
   An ``.op`` after a ``tran`` in the same ngspice run does not start from the
   transient's last point (a latch that the transient set lands in its other
   state), so ``baulo/dcop.py`` copies the deck that ran, turns the start-up
   off through ``.param startup=0``, gives every node a ``.nodeset`` at the
   chosen instant and solves the ``.op`` in a second run. At no load the two
   differ by under 0.1 mV, against 1.25 mV allowed at the 2.5 V setting.

Limiter operating point at ss_cold, -40 C
   With the extracted core, Newton from 0 V missed the limiter bench's
   solution at ss_cold, -40 C and ngspice fell back to a transient operating
   point. A ``.nodeset`` of VIN at the clamp solves it at every corner.

Newton with the kit's models
   With the kit's ``hsa`` compatibility mode, which the models need, the error
   amplifier alone needs gmin stepping at most points of a DC sweep, and the
   whole macro fails Newton on many samples and settings. ngspice then falls
   back to a transient operating point that stops before the 75 Ohm and 4.7 uF
   input filter has charged (VIN near 0.6 V with microamperes flowing), which
   is not a DC solution. The KLU solver made the nominal case worse and was
   dropped. The fix is a starting guess: ``make build`` runs
   ``benches/startup_state.sp``, a start-up transient from 0 V at each setting,
   and ``baulo.nodeset`` writes every node's final voltage as a ``.nodeset``
   line chosen by ``vset``. The regulating benches include it, and every bench
   still checks the state it lands in.

DC sweeps
   The ``.dc`` sweeps for dropout and line regulation failed Newton at nearly
   every point even from a converged neighbour. Both are now slow transient
   ramps of the source (the pin falls about 0.5 V/ms). At that rate the
   output capacitor supplies about 0.5 mA of the load once VOUT follows VIN,
   which makes dropout read about 10% low. The pin lags the source by the
   input filter's time constant, so the source falls 2.3 V to take the pin
   below 3.0 V.

Sequencer clock edges
   With 5 ns clock edges through 1 kOhm and a 0.5 us maximum time step, the
   transistor-level sequencer entered BIAS one cycle late (28.3 us instead of
   25.0 us in a short check). Steps of 200 ns and 100 ns gave the right cycle
   in that check, but they did not fix the edge: the kit's cell netlists had
   no junction areas or wire capacitance, and the flops kept landing in either
   state at other corners and edges (see the sequencer entry above). The
   whole-macro benches no longer simulate the sequencer as transistors, and
   their 100 ns (200 ns in the long case runs) maximum step is kept for the
   analog loops.

KLU with d_cosim
   ``.options klu`` made the d_cosim wake-up far slower: its first 60 us had
   not finished after 180 s of CPU, against 10 s without KLU. On the
   transistor sequencer it took 6,436 Newton iterations where the default
   solver took 2,876 for the same 8.8 us, so neither bench uses it. XSPICE
   also lowers trtol to 1 for the whole circuit as soon as a code model is
   present.

Sequencer outputs set at time 0
   With SEL tied from time 0 and no source time point before 1 us, the
   d_cosim view of 3262460 never selected a tap. The tap is decoded
   combinationally, so Icarus sets it at time 0, but d_cosim first stepped
   Icarus at ngspice's second time point (1.002 ns, after one at 1 ns), so
   the change reached ngspice in the past (the log's "output
   scheduled with impossible delay"). ``eprint`` showed no event on the tap's
   digital node for the whole run, which also logged a time-step backup, and
   d_cosim passes only later changes, so the tap was never sent again. In
   the whole macro at tt, 1.8 V setting, TAP0 stayed at 0 V, VOUT rose to
   3.55 V and PGOOD never rose. The whole-macro benches had passed only
   because the supply's unused ramp and dip sources put time points at 1 and
   2 ns.

   The wrapper now holds every output at 0, d_cosim's own start value, until
   a start input rises. The view drives that input from a source that rises
   from 0 V at time 0 with no corner, so it adds no time point, and the input
   bridge hands its edge on 1 ns after one of ngspice's time points. The
   logic's time-0 state then goes out as an ordinary change. A first start
   ramp with a corner at 1 ns masked the fault by its time point alone (the
   old wrapper passed with it in 96 of 96 scratch runs), so it was replaced.
   With the start source, 96 scratch runs (four SEL codes, eight ``.tran``
   settings with maximum steps from 10 ns to 20 us, ``uic`` and a late start
   among them, with and without early time points of the deck's own)
   read every tap right and logged no output in the past, where the old
   wrapper misread 10. Holding the outputs for a fixed Icarus delay instead
   (1 ps or 1 ns) still put outputs in the past, since ngspice's first time
   points can lie beyond it.

   ``sequencer_view_outputs`` (the view alone, each SEL code, flags low and
   high, every corner) read 100% on 3262460, and ``function_sel_tied`` (the
   whole macro at tt) had no PGOOD. The planted fault
   ``cosim_outputs_from_time_0`` puts the wrapper's old output back.

Power-down read too early after a VIN ramp
   The VCCD-absent power-down bench first read the current 40 us after a
   100 us source ramp, before the pin had charged through 75 Ohm into 4.7 uF,
   and reported 0.33 to 0.73 uA. It now reads 2 ms after the ramp (1.44 to
   1.85 uA at tt). The 10 ms ramp variant also averaged over a window shorter
   than its largest time step and read exactly 0; its step is now at most 2 us.

Power-down with the amplifier output at 0 V
   The R7 case forced the amplifier output to 0 V in the transient's starting
   solution, which also charged VOUT to 4.6 V through P1. The discharge switch
   (about 1 kOhm) cannot empty the 1 uF in the 100 us run, so the VOUT check
   failed. VOUT now starts at 0 V too, which keeps the case about the supply
   current.

Starting guess in SOFT and at ss_cold
   With the current limit enabled, the phase-margin operating points at
   ss_cold did not solve from the guess made in RUN at tt, nor from none, and
   with P1 in 50 instances the headroom case at ss_cold, 1.8 V no longer solved
   from it either. The start-up transient of ``make build`` now runs in RUN
   and in SOFT at each corner, and the guess is picked by ``vdd``: in SOFT the
   corner's own, in RUN the ss_cold one below 3.5 V and the tt one above. A
   RUN guess from ff_hot's own start-up lost a supply-rejection point at
   ff_hot, -40 C, which the tt guess solves. With this all 54 phase-margin
   points solve in RUN (six ss_cold ones did not before) and in SOFT, and all
   27 supply-rejection points.

Control language
   In ngspice's control language ``<`` and ``>`` redirect output, so
   comparisons use ``lt`` and ``gt``. Vectors made before an analysis are not
   visible in the next plot, so values that cross an analysis are passed as
   ``.csparam`` or ``set`` variables. An inline ``*`` comment on an instance
   line is read as a subcircuit name, so size reasons follow a ``;``.

Headroom case on the extracted core
   The headroom case reads each device's margin through ``@m...[vds]``, which
   needs the schematic's instance names, so ``make headroom`` now runs with
   ``--schematic``. Its first such run stopped on a ``.nodeset`` syntax error,
   because the starting guess made by ``make build`` holds the extraction's
   node names (``xcore.xbias_vbn``, ``xcore.net_...``), which the
   schematic lacks. ``baulo.nodeset`` now also writes
   ``build/nodeset/analog_schematic.sp``, with the core's inner nodes under
   their schematic names and the extraction's own wires left out, and the
   headroom bench includes that file (121.8 mV at tt, 2.5 V, in a trial run).

Limit-current bench on the extracted core
   With the core's ``layout`` key set, ``ilim_servo`` stopped on ``unknown
   subckt baulo_bias`` at every point, because it instantiated the bias and
   the amplifier as two subcircuits, and only ``baulo_core`` is taken from the
   extraction. The bench now instantiates ``baulo_core``, as ``ilim_loop``
   does, and reads 19.0 to 20.1 mA at tt.

Sequencer flow
--------------

Port order of the routed netlist
   OpenROAD writes the routed netlist's ports in its own order (``amp_en``,
   ``bias_en``, ``clk``, ...), so ``baulo/seqspice.py`` refused it, as it only
   checked the Yosys order against ``SEQ_PORTS``. The subcircuit's pins now
   follow ``--ports``, which must name VCCD, VSS and every port exactly once.

Flow bench without the simulated circuit
   The first ``seq_flow`` read only the flow's results, and signoff rejected
   its figures because the command never read ``$SIGNOFF_NETLIST``. The bench
   now compares the simulated ``baulo_seq`` with the routed database, cell by
   cell, so a transistor view that was not rebuilt after the flow fails it.

Model
-----

Tap selection with a floor in its denominator
   The model weighs the three tap ratios by their selects and divides by the
   sum of the selects. A floor of 1e-3 in that sum, meant only to keep the
   division defined with no tap selected, scaled the ratio down by 0.1%, and
   the model read 1.8 to 3.2 mV above the transistors at tt. The floor is now
   1e-9, and the model is within 0.35 mV at tt.

Gate range from a shifted FB
   The amplifier's range was first taken with a 0.3 V source between the tap
   and FB. The loop simply regulated at another VOUT, and the "headroom" it
   gave (0.62 V at tt) was no limit at all. The range now comes from a deck
   where FB is a source 100 mV below or above VREF, with 5 mA or no load: the
   gate then goes to 1.06 V at VIN 4.0 V and up to VIN at tt.

P1's law at high VSD
   The first P1 sweep ran VOUT from VIN to 0 V. At ff_hot the current rose
   four times from VSD 3 V to 5 V, which the EKV law with DIBL and output
   conductance does not follow, and the fit stopped at 0.20 rms in log current
   against a bound of 0.15. The sweep now runs at VIN 5.0 V (P1's body is on
   its source, so VIN itself does not enter) with VSD up to 3.4 V, the most
   that regulation reaches (5.0 V less the 1.8 V setting), and fits within
   0.06 to 0.08 at the three corners.

DC sweeps of the amplifier under hsa
   A ``.dc`` load sweep of the amplifier block took gmin stepping at every
   point in the ``hsa`` mode that signoff sets for the kit (about 33 s for 46
   points, against 6 s without it). An ``.op`` costs about the same, so the
   amplifier's DC points are now 16 separate ``.op`` runs a setting at the
   loads that matter, and a corner's whole model bench takes about 90 s.
