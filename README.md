# Baulo

Baulo is a 5 mA PMOS series regulator hard macro on SKY130 for an inductively
powered sensor chip. It takes the rectified and stepped-down coupler voltage
(VIN, 3.0 to 5.0 V, with 50 kHz ripple from the step-down stage) and makes a
1.8, 2.5 or 3.3 V rail into an external 1 uF capacitor. A shunt limiter holds
VIN below 5.5 V, and a wake-up sequencer in sky130_fd_sc_hd logic brings the
regulator up under a current-limited soft start and raises PGOOD.

The pass gate rides on VIN: the amplifier's output load and the follower's
current source are referenced to VIN, so the pass device sees little of the
ripple as gate drive (tracking factor k = 0.97 at tt). That, more than loop
gain, is what gives the supply rejection at 50 kHz.

```
 VIN ─┬───────────┬──────────────┬──────────────┬────────────────┐
      │           │              │              │                │
  baulo_lim   baulo_bias ──► baulo_ea ──► baulo_buf ──► gate ──► baulo_pass ──► VOUT ── 1 uF
  shunt at    beta-mult.     folded       PMOS SF               P1, pull-ups,        │
  5.15 V      + start-up     cascode ◄─ FB ◄── baulo_div ◄──── SENSE ◄───────────────┘
      │                        ▲
      │            baulo_ilim: replica limit, pulls the amplifier output up in soft start
  baulo_mon: UVLO, VOUT-good, VCCD-present ──► VIN_OK, VOUT_OK, VCCD_OK
      │
     VSS      baulo_ls x6 (VCCD to VIN) ◄── baulo_seq (sky130_fd_sc_hd) ◄── CLK EN SEL[1:0] ──► PGOOD
```

## Results

Every analog figure is from ngspice with the kit's models over the corners tt
(4.0 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (5.0 V, 125 C), taken from
the clean-clone `.ci/run` recorded in `doc/runs.rst` (commit 8bedbce; verdicts
SIGNOFF PASS for the regulator and for each of the four drawn blocks, every
planted fault caught). The two rows with SEL tied from time 0 come from the
clean-clone run of b8b4e01, in which every other row gave the figure listed
here. The bias and amplifier, the pass device, the follower
and the divider are their extracted layout, the other analog blocks their
schematics, and the sequencer its routed netlist in d_cosim (see Views). The two model rows are the Verilog-A model's, run by the
`model` bench against the same transistors. The sequencer's logic rows come
from Icarus (RTL and routed netlist) and from OpenSTA and the router on the
routed layout.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Output error, 2.5 V, 0 and 5 mA, 20 samples | within 3% | -0.60 to +1.07% over 360 runs | met |
| Dropout, 5 mA, 3.3 V | 300 mV | 11.5 to 18.5 mV | met |
| Supply rejection at 50 kHz, 5 mA | 26 dB | 49.0 to 60.2 dB | met |
| Wake-up to 2%, 5 mA, 3.3 V | 400 us | 217 to 266 us | met |
| Output error after PGOOD (function) | 3% | 0.02 to 0.26% | met |
| VIN with 5 mA into the limiter | 5.5 V | 5.167 to 5.189 V | met |
| Quiescent current, tt, no load | 130 uA | 82.8 to 86.9 uA | met |
| Power-down current, 125 C, 5.0 V | 5 uA | 1.49 to 2.69 uA | met |
| Input current peak in wake-up (stretch) | 30 mA | 18.6 to 29.3 mA | met |
| Line regulation (stretch) | 0.5% | 0.087 to 0.133% | met |
| Phase margin, 0 to 5 mA, 10 to 100 mOhm | 45 deg | 63.4 to 90.1 deg | met |
| Limiter loop phase margin | 45 deg | 70.7 to 98.2 deg | met |
| Bias start-up to 10% | 20 us | 1.33 to 2.80 us | met |
| Drawn core: bias start-up, extracted core alone | 20 us | 0.67 to 1.91 us | met; DRC clean, LVS match, layout fault caught |
| Drawn pass device: P1 over its replica at 20 mA, with wire resistance | 980 to 1020 | 996.8 to 997.6 | met; DRC clean, LVS match |
| Drawn follower: gate pole with 6.5 pF | 2 MHz | 7.73 to 11.68 MHz | met; DRC clean, LVS match |
| Drawn divider: each tap against the setting over VREF | within 0.2% | +0.182% (1.8 V tap) | met; DRC clean, LVS match |
| Current limit, VOUT 0.1 to 3.2 V, VIN 3.0 to 5.0 V | 16.5 to 24.5 mA | 17.7 to 21.4 mA | met, reference fault caught (misses at the resistor crossings) |
| Phase margins: limit loop, its servos, regulation in SOFT | 45 deg | 73.3, 65.8 and 65.4 deg at worst | met |
| Monitor flags below VIN 2.6 V, VCCD 1.6 and 1.95 V | 0.1 V | under 0.2 uV | met |
| Sequencer as extracted transistors against Icarus, bits that differ | 0 | 0 at every corner (27 samples of 39 signals, six cases, routed netlist) | met |
| Sequencer bench in Icarus (RTL and routed netlist): failed checks, unknown outputs after reset | 0, 0 | 0, 0 | met; logic fault caught |
| Routed sequencer: setup slack (slow corner), hold slack (fast corner), 5% derate | 0 ns | 9.04 ns, 0.15 ns | met |
| Routed sequencer: router violations | 0 | 0 | met |
| Model against the transistors, VOUT over 0 to 5 mA at each setting | 10 mV | 0.28 to 0.82 mV | met |
| Divider gain fitted for the model, each tap against setting over VREF | within 0.2% | +0.182% (1.8 V tap) | met; divider fault caught |
| Sequencer's d_cosim view alone, SEL and the flags tied from time 0: worst output against its level at 40 us, over VCCD | 10% | under 0.0001% | met; view fault caught |
| Output error after PGOOD, 1.8 V setting, SEL tied low from time 0, whole macro (tt) | 3% | 0.125% | met |

The open items, with what was seen, are in `signoff/pending`; the design
failures met so far are in `doc/design_notes.rst`.

## Pins

The subcircuit is `baulo_ldo VIN VOUT SENSE VREF VCCD VSS CLK EN SEL0 SEL1 PGOOD`.

| Pin | Direction | Domain | Use |
|---|---|---|---|
| VIN | supply | | 3.0 to 5.0 V (3.6 V minimum at the 3.3 V setting), clamped at 5.15 V |
| VOUT | output | | 1.8, 2.5 or 3.3 V, 0 to 5 mA, external 1 uF with 10 to 100 mOhm ESR |
| SENSE | input | VOUT | divider top, tied to VOUT at the load |
| VREF | input | | 1.2 V reference, present whenever VIN is |
| VCCD, VSS | supply | | 1.8 V logic supply (1.6 to 1.95 V) and common ground |
| CLK | input | VCCD | 300 kHz clock |
| EN | input | VCCD | enable; low is power-down, asynchronous |
| SEL[1:0] | input | VCCD | static: 00 1.8 V, 01 2.5 V, 10 3.3 V, 11 1.8 V |
| PGOOD | output | VCCD | high once the sequence has finished and VOUT is good |

The application needs a 4.7 uF filter at VIN. After VIN_OK and VCCD_OK rise
the sequencer waits 128 clock cycles (427 us) before it will start, so that the
filter has charged; EN low does not restart that wait.

## Views

Each block is simulated in the view that is sound for it, and every figure
names its view.

| Block | View in the regulator benches | Where else |
|---|---|---|
| baulo_core (bias and amplifier), baulo_pass (P1, its current-limit replica and the disable switches), baulo_buf (the follower), baulo_div (the divider and its tap switches) | drawn by gdstk scripts in `layout/`, extracted by Magic (wiring capacitance) with the fingers folded back into the schematic's instances by `baulo/fold.py` | each block's own configuration `signoff/baulo_<block>.toml` (DRC, LVS and one row on the block; baulo_pass's with wire resistance); the schematics with `--schematic` |
| the other analog blocks (limiter, monitors, current limit, level shifters) | schematic: transistors with junction areas and estimated wire loads | |
| baulo_seq | the routed netlist in Icarus through ngspice's d_cosim, driving the level shifters through hd buffers extracted from the kit's layout | see below |

Each run of the sequencer takes one of its netlists.

| Run | Netlist |
|---|---|
| Icarus testbench and reset test (`seq_bench`) | the RTL, `rtl/baulo_seq.sv`, and the routed netlist `build/seq/baulo_seq_routed.v` with the kit's Verilog models; the rows take the sum of both |
| d_cosim in the whole-macro benches (`wakeup`, `wakeup_sel_tied` and the cases) and `seq_view` | the routed netlist `build/seq/baulo_seq_routed.v` with the kit's Verilog models |
| `seq_transistor` | the routed netlist as extracted kit cells (`build/spice/baulo_seq.spice`), compared bit by bit with the same netlist in Icarus |
| `seq_flow` | the routed database `build/flow/.../6_final.odb`, timed in OpenSTA |

The d_cosim view (`spice/baulo_seq_cosim.sp`, `rtl/baulo_seq_cosim.v`) holds
every output at 0 until its own start input rises, a few nanoseconds into a run, so
that what the logic sets at time 0 (the tap decoded from tied SEL pins, say)
reaches ngspice whatever time steps the deck takes.

The routed netlist leaves out the flow's tap and fill cells (and would leave
out decap cells and antenna diodes), which carry no logic. `seq_flow` checks
that the simulated `baulo_seq` holds exactly the logic cells of the routed
database.

## Sequencer flow

`flow/run.sh` places and routes the sequencer with the stock
OpenROAD-flow-scripts flow on the sky130hd platform (`flow/config.mk`, with
the constraints in `flow/baulo_seq.sdc`). `make build` runs it in
`build/flow/`, in about 2.5 minutes on 2 cores, before the sequencer's
simulation views are made, because both take its routed netlist.

The flow starts from our Yosys netlist (`SYNTH_NETLIST_FILES`) rather than
its own synthesis. That keeps the cell choices of `rtl/baulo_seq.tcl`, where
every register is a dfrtp_1 (the flop whose storage nodes the transistor bench
presets) and no latch or clock cell comes from synthesis, and it makes the
flow's port buffers, tie cells, resizing and clock tree the only difference
between the Yosys netlist and the routed one. For the same reason the flow
may not resize the registers (dfrtp_2 and dfrtp_4 are on its don't-use list).

The flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5% derate and a hold margin of 0.1 ns. The
bench `seq_flow` does not run the flow. It times the routed database again in
OpenSTA, one corner per session, with parasitics that OpenRCX extracts with
the kit's maximum rules at the slow corner and its minimum rules at the fast
one, and it counts the violations in the detailed router's report, which
must agree with the router's log.

| Port | Constraint |
|---|---|
| CLK | 300 kHz, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| EN, VIN_OK, VCCD_OK, VOUT_OK | asynchronous, 10 ns at most into the registers and their clears, no hold check |
| SEL[1:0] | static, its paths to TAP not timed |
| outputs | a fifth of the period outside, 10 fF load |

| Result (`signoff sim signoff/baulo.toml seq_flow`) | Value |
|---|---|
| Worst setup slack, slow corner | 9.04 ns (recovery at a register clear against the 10 ns bound from VIN_OK; clocked paths have over 2,600 ns) |
| Worst hold slack, fast corner | 0.15 ns |
| Router violations | 0 |
| Cells | 108 from Yosys, 130 after the flow (13 port buffers, 5 clock buffers, 3 clock-tree loads, 2 reset buffers, a tie cell for each of the two loads in place of one; the synthesis's 2 clock buffers removed), and 545 tap and fill cells |

baulo_analog also has a behavioural view, the Verilog-A model
`model/baulo_ldo.va`, compiled by OpenVAF to `build/model/baulo_ldo.osdi`.
It holds P1 as a fitted EKV law (so it covers dropout), the divider at the
selected tap, the amplifier and follower as a gain with one pole and a VIN
tracking factor k, the quiescent and reference currents, and the enables.
Its parameters are not stored anywhere: the `model` bench simulates the
blocks at the corner (the extracted core, the other blocks as schematics),
fits them, and runs the model against the transistors over the load sweep at
the corner's VIN. `model/baulo_analog_model.sp` wraps it with baulo_analog's
pins, so it can stand in for the transistors in a deck. It has no limiter,
monitors or current limit.

## Running it

| Command | What it does |
|---|---|
| `make wakeup` | The main job: the whole macro, its sequencer in d_cosim, waking up at tt (`CORNER=ss_cold` for another corner), and `doc/wakeup_tt.png` of VIN, VOUT, EN and PGOOD. About 2 minutes at tt. |
| `make check` | The test command: the Python tests, then `signoff run` on every configuration in `signoff/` (the regulator's on every core but one, the drawn blocks' one after another beside it, each log printed in turn), then the list of open items in `signoff/pending`. |
| `make build` | Everything from source: gm/ID tables, sizes, the drawn blocks' GDS and their folded extractions, the sequencer synthesised, placed and routed, with its kit cells extracted (as a SPICE subcircuit and compiled for d_cosim), the operating-point starting guess at each corner, and the Verilog-A model compiled for OSDI. |
| `make flow` | The sequencer's place and route alone (`flow/run.sh`), into `build/flow/` and `build/seq/baulo_seq_routed.v`. |
| `make cases` | The review cases kept out of CI (headroom, 40 and 315 Ohm sources, EN high through a VIN ramp, VCCD rising last, VCCD lost in GOOD, VIN dip, VIN absent for 1 ms with EN high, VIN lost in GOOD, slow VIN ramp with VCCD absent, soft start at the limit). Their results are in `doc/runs.rst`. |
| `make layout-png` | `doc/layout_core.png`, `layout_pass.png`, `layout_buf.png` and `layout_div.png` from the drawn blocks. |
| `make curves` | The datasheet's curves (`doc/*_tt.png`, `doc/dropout.png`, `doc/limiter.png`) from the raw files that `make check` leaves in `build/signoff/baulo/spec`, and the limiter sweep (bench `limiter_curve`) at the three corners. |
| `python3 -m baulo.seqbench --netlist build/seq/baulo_seq_routed.v` | The sequencer's self-checking testbench and reset test in Icarus (`tb/`), on the RTL and on the routed netlist, about 20 s; `signoff sim signoff/baulo.toml seq_bench` runs it as the bench of its rows. The checks are listed in `doc/sequencer.rst`. |
| `make model-records` | The records too long for CI, on the model fitted at each corner (`RECORD_CORNERS=tt` for one): line steps over 3.0 to 5.0 V, load steps 0 to 5 mA across the VIN range, and 20 ms of 50 kHz ripple, at every setting. About 2 minutes a corner. Results in `doc/runs.rst`. |

CI runs `.ci/run`, which makes a virtual environment from `requirements.txt`,
runs `make build` and then `make check`, and ends by printing its wall time,
its CPU-minutes and a table of CPU time by bench (`baulo/cputally.py`, which
samples `/proc` while the run goes on).

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with the SKY130 models under `$PDK_ROOT`, Yosys with read_slang,
  Icarus Verilog (with the libvvp that ngspice's d_cosim loads), Magic, netgen
  and KLayout (run by `signoff` for the drawn core), OpenROAD-flow-scripts in
  `$FLOW_HOME` with OpenROAD and KLayout, OpenVAF for the Verilog-A model,
  and Python 3.11 with numpy, scipy, spicelib, matplotlib, gdstk and pytest.

## Documents

- `doc/datasheet.rst`: figures and curves.
- `doc/design_review.rst`: the cases found in reviewing the plan and what covers them.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/sequencer.rst`: the sequencer's testbench, reset test and their checks.
- `doc/runs.rst`: recorded case runs and run times.
