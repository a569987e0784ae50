# GILFI

GILFI is the first conversion stage of a column-parallel readout for a low-noise CMOS image sensor,
built on IHP SG13G2. It samples one pixel column M times (M = 6 in the low-noise mode, M = 1 in the
fast mode), integrates each sample with one-bit feedback, and hands the later stages a code DOUT of
0 to M and a residue

    Vres1 = (M + 2)/2 x Vin - DOUT/2

with Vin and Vres1 taken above VREFL, and VREFH = VREFL + 1 V. The first sample charges both
capacitors, so it carries three times the weight of the others. A reset conversion and a signal
conversion are subtracted after conversion (digital CDS), which gives the stage the noise transfer of
correlated multiple sampling. Its main figure is the input-referred noise at M = 6.

```
 column (vin) --smp--+                   cmx--VCM
                    CSB == Cs 756 fF == CST --sx--+-- X --(-)\
 VREFL --rfl--+ VREFH --rfh--+                   |     VCM-(+) OTA --+-- vo --15k-- vres --xfer--> next stage
                                                  +--az----------------+
                                                  +== Cint 1512 fF == F --fb-- vo
 vin --fin-- F     VREFL --prf-- F
 F --> preamplifier (3.3 V) --> StrongARM and SR latch (1.2 V) --> dcmp --> column logic
 timing generator --> phase lines --> level shifters --> switch gates
 constant-gm bias with start-up and power-down --> OTA, comparator
```

## Results

Worst figures over the four corners of the specification (tt; ss at 2.97 V and 1.08 V, -20 C and
85 C; ff at 3.63 V and 1.32 V, 85 C), from the `signoff run signoff/gilfi.toml` and `signoff run
signoff/integrator.toml` that `.ci/run` made on a clean clone of this release, with the residue
range over 12 fixed-seed mismatch samples at tt. "Extracted" means that the bench ran the extracted
integrator (OTA, capacitor array and switches from the drawn layout, capacitance only) with the
comparator, bias generator and level shifters as schematics. "Schematic" means that the bench uses
no integrator. "Model" rows come from the Python error model fed from block runs at the same
corner. The noise figure is an estimate from .noise. The datasheet (`doc/datasheet.md`) has every
row with its typical and worst value.

| figure | limit | result | source | where |
|---|---|---|---|---|
| CDS gain error, worse mode, tt | 5 % | 0.83 % | extracted | `stage`, tt |
| CDS gain error, worse mode, every corner | 5 % | 1.57 % | extracted | `stage`, ss_hot |
| reconstruction error, M = 6 | 4 mV | 1.28 mV | extracted | `transfer`, ff_hot |
| reconstruction error, M = 1 | 4 mV | 0.44 mV | extracted | `transfer`, ff_hot |
| model against transistors, M = 6 | 2 mV | 1.40 mV | model against extracted | `transfer`, tt |
| model against transistors, M = 1 | 2 mV | 0.80 mV | model against extracted | `transfer`, ff_hot |
| input-referred noise after CDS, M = 6, at 85 C | 160 uV rms | 91 uV rms | extracted | `noise`, ff_hot |
| Vres1 - VREFL under mismatch | -0.1 to 1.1 V | -0.010 to 1.008 V | extracted | `range`, tt, 12 samples |
| wake-up to a conversion within 4 mV | 1 us | 0.50 us | extracted | `wake`, every corner |
| power-down current, 3.3 V supply | 0.2 uA | 0.032 uA | extracted | `sleep`, ff_hot |
| power-down current, 1.2 V supply | reported | 0.054 uA | extracted | `sleep`, ff_hot |
| active power at M = 6, both supplies | 0.7 mW | 0.67 mW | extracted | `power`, tt |
| OTA phase margin, least of INIT, integration and transfer | 60 deg | 67.4 deg | extracted | `loop`, ff_hot |
| bias start-up after a supply ramp, a power-down release and a stopped core | 1 us | 0.34 us | schematic | `startup`, ss_hot |
| comparator preamplifier output, any input, through power-up | 0.25 to 1.1 V | 0.35 to 0.95 V | schematic | `comparator`, ss_cold |
| comparator tail current at the first strobe against settled | 2 % | 0.11 % | schematic | `comparator`, ff_hot |
| comparator decision, 1 mV from VCM | 1.5 ns | 0.75 ns | schematic | `comparator`, ss_cold |
| xfer falling ahead of fb opening, at the switch gates | 1 ns | 5.0 ns | extracted | `stage`, ff_hot |
| next stage behind the OTA's output at the middle of the xfer pulse | 0.1 mV | 0.03 mV | extracted | `stage`, ss_cold |
| skew between a switch's NMOS and PMOS gates | 0.5 ns | 0.27 ns | extracted | `stage`, ss_hot |
| least non-overlap gap between switches on one node, at the gates | 1 ns | 2.96 ns | extracted | `stage`, ss_cold |
| model's ramp, reconstruction error after a best fit, M = 6 / M = 1 | 4 mV | 0.98 / 0.82 mV | model | `transfer`, tt |
| model's ramp, Vres1 - VREFL without mismatch | -0.02 to 1.02 V | 0.004 to 1.001 V | model | `transfer`, tt |
| logic bench failures and unknown outputs after reset | 0 | 0 and 0 | logic, Icarus | `sequencer` |
| logic setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns | +0.29 and +0.13 ns | logic, routed | `flow` |
| logic routing violations | 0 | 0 | logic, routed | `flow` |
| extracted Cint / (2 Cs) - 1, 12 mismatch samples | -0.4 to 0.4 % | -0.04 to 0.13 % | extracted | `ratio`, tt |

The wake-up figure is the wait of a start given 20 ns after the power-down release, which the
timing generator holds over its 0.5 us wake count; that conversion is within 0.06 mV of a settled
one at every corner. The drawn integrator passes the kit's DRC with no error and matches its
schematic in LVS. Four planted faults are caught: the comparator's clamp (`comparator_window_low`,
0 V), a level shifter whose out inverter follows the wrong latch node (`switch_gate_skew`, 0.71 to
1.09 ns against 0.5 ns), the integrator's switch row (LVS) and the column logic's strobe edge
(`sequencer_bench`, 818 failures).

Both configurations end in SIGNOFF PASS. The reconstruction rows read Vin as the column when fin
opens at the end of INIT, at 8 levels each at least 20 mV from a decision threshold. Read that way,
both reconstruction stretch rows are met (1.28 mV and 0.44 mV against 1.5 mV). With Vin the settled
column level at levels spread evenly over the range, the low-noise reconstruction stretch row fails
at ss_cold, ss_hot and ff_hot. The noise stretch row is met (91 uV against 110 uV). The
datasheet sets each noise term against its budget. The comparator's preamplifier is held off for
160 steps after each power-down release, so its output no longer overshoots while the stage wakes
(0.95 V at the worst corner, 0.96 V at the worst crossed corner, against 1.1 V).

Active power counts the stage's own 3.3 V and 1.2 V supplies in ngspice. The logic's power comes
from the flow (`flow`, typical Liberty): 4.75 uW for the column logic and 1.20 mW for the timing
generator, 0.16 uW a column over 7,680 columns, so the column stage draws 0.677 mW in all.

## Blocks

| cell | source | contents |
|---|---|---|
| `ota` | `cells/ota.sch`, `layout/ota.tcl` | folded cascode, NMOS input pair, 0.85 pF output capacitor, sg13_hv devices, power-down |
| `caparray` | `cells/caparray.sch`, `layout/caparray.tcl` | Cs of 4 and Cint of 8 cap_cmim units of 190 fF (11.2 um), 18 dummies |
| `tgate` | `cells/tgate.sch`, `layout/tgate.tcl` | HV transmission gate of one unit, placed once for each unit of a switch |
| `comparator` | `cells/comparator.sch` | PMOS preamplifier on rppd loads with a ratio-set tail that pd_preamp holds off, a clamp and a diode hold on each output, StrongARM, SR latch |
| `bias` | `cells/bias.sch` | constant-gm reference on rppd, start-up that restarts a stopped core, power-down, 10 uA and 5 uA outputs |
| `lshift` | `cells/lshift.sch` | 1.2 V to 3.3 V cross-coupled level shifter with both output polarities |
| `integrator` | `spice/integrator.spice`, `layout/integrator.tcl` | OTA, capacitors and nine switches (27 units), drawn and extracted |
| `gilfi` | `spice/gilfi.spice` | integrator, 15 kOhm rppd toward the next stage, comparator, bias, eleven level shifters |
| `gilfi_timing` | `rtl/gilfi_timing.sv` | segment flags and small counters to registered phase lines on a 2.5 ns grid, mode and sleep, shared by the array |
| `gilfi_column` | `rtl/gilfi_column.sv` | decision capture, reference select and DOUT counter, clocked by the strobe |

## Drawn integrator

The integrator is the only drawn part of the stage. `layout/integrator.tcl` places the OTA, a row of
27 switch units and the capacitor array, draws their wiring and labels every port on metal. Each
leaf has a script of its own, and `make layout` writes the GDS into `build/layout/`. The array is
placed above the OTA and the switch row, and its pins reach the row through the channel between
them. The drawn core is 18,296 um2 (its bounding box, from `signoff run signoff/integrator.toml`).

![Integrator layout](doc/integrator_layout.png)

| part | arrangement |
|---|---|
| capacitor array | a 3 x 4 core of Cs and Cint units in common centroid inside a full ring of dummies, top plates on cst and x, bottom plates on csb and f |
| OTA input pair | two rows of sixteen two-finger units in ABBA order, dummies at both ends |
| OTA top sources and mirror | top sources in two rows of 13 fingers, AABBAABBAABBA over BBAABBAABBAAB, on one gate contact row; the mirror on a shared source with dummies at both ends |
| switches | one row of units, ordered so that neighbouring switches share a strap (cmx, sx, az, fb, prf, fin, smp, rfl, rfh) |
| x and xt | two nets and two ports, joined by the instance line in `spice/gilfi.spice` |

The summing node carries more wiring than its 5 fF estimate: 44 fF on x (32 fF of it inside the
array, mostly fringe to f and vssa) and 32 fF on the OTA's input xt, from the extracted netlist.
Every row that uses the integrator runs on that netlist. `signoff/integrator.toml` checks the drawn
core alone: DRC with the kit's KLayout deck, LVS against `spice/integrator.spice`, and the
extracted Cint/Cs ratio over 12 fixed-seed mismatch samples.

## Error model

The Python model in `model/gilfi_model/` runs one conversion as charge conservation on the summing
node (`errors.py`), with the ideal recursion of `residue.py` as its special case. It takes every
parameter from block runs at the same corner (`benches/blocks.py`), each through the corner's
models and the extracted integrator:

| term | block run |
|---|---|
| Cs, Cint and the summing node's parasitic Cx | AC currents into the summing node, the OTA running as a follower |
| the OTA's input error against its output level (offset and finite gain) | DC sweep of the held integrator in integration, loop broken between x and xt |
| sampled plates of INIT and of each later sample | the held conversions' own plates at their levels (0.04, 0.25, 0.75 and 0.96 at M = 6, 0.25 and 0.75 at M = 1), read 2 ns and 1 ns before each X-side switch opens and extrapolated to that instant, through the bench pixel and the stage's own gate path; each level's deficit is interpolated linearly between them |
| charge injection, integration and transfer settling | four held M = 6 conversions (at 0.04, 0.25, 0.75 and 0.96, outputs over the whole range) and two held M = 1 conversions through the bench pixel with forced decisions, at reltol = 3e-4; the model's own recursion, restarted from each measured output, leaves a shift linear in the output level (and, for INIT and for M = 1, in the first decision) |
| comparator offset | the comparator alone, its input ramped slowly about VCM with the strobe running |
| source-follower noise and column bandwidth | .noise and .ac of the bench pixel |

`transfer` converts the 8 levels in both modes in one run beside these block runs, two
simulations at a time. The model takes nothing from that run: its input is the settled column of
the pixel calibration, and every parameter and plate comes from the block runs. It prints the model's and the transistors' Vres1 at each level and the largest
difference (`model_low_noise_mv`, `model_fast_mv`). It then sweeps the model over a 32-point ramp in
both modes, interpolating the held conversions' plates between their levels. Project rows at tt hold the
ramp's reconstruction error after a best-fit line (4 mV) and its residue range without mismatch
(within 20 mV of each end, the share of the range's 0.1 V margin that the budget gives charge
injection). The CMS part (`cms.py`) takes the bench pixel's thermal and 1/f noise through a
first-order low-pass and the transfer of equations (7) and (8) of the folding-integration paper for
M = 1 to 8, with the 0.67 us window divided equally by M, and `transfer` prints the result at each M.

## Ports

| port | direction | domain | use |
|---|---|---|---|
| vin | in | 3.3 V | column line, VREFL to VREFL + 1 V |
| vrefl, vrefh, vcm | in | 3.3 V | references, 1.0 V, 2.0 V and 1.5 V |
| vres | out | 3.3 V | Vres1 through a 15 kOhm rppd, for a next stage of 500 fF |
| smp, rfl, rfh, cmx, sx, az, fin, fb, prf | in | 1.2 V | switch phases |
| pd | in | 1.2 V | power-down, high to sleep |
| pd_preamp | in | 1.2 V | holds the comparator's preamplifier off, high with pd and for 160 steps after it falls |
| cmp_clk | in | 1.2 V | comparator strobe |
| dcmp | out | 1.2 V | decision to the column logic |
| vdda, vssa, vddd, vssd | supply | | 3.3 V and 1.2 V, each within 10 % |

The logic takes clk (400 MHz), rst_n, start, mode (1 for M = 6), sleep and dcmp. A start pulse
begins one conversion, however long it is held, in the mode on the mode pin at the pulse. A start
during a conversion is held over to the next slot and keeps the mode of its own pulse. Sleep takes
effect once no conversion runs, and no conversion starts while it is high. Whenever pd falls (sleep
released, or the first clock after a reset) the logic counts 200 steps (0.5 us) before a conversion
may begin, so a start given at once after a wake-up is held over and begins exactly 0.5 us after pd
falls. A start held over the wake count is dropped if sleep rises again before it begins. The
comparator's preamplifier has a power-down line of its own, pd_preamp, which is high whenever pd is
high and falls 160 steps (0.4 us) after pd falls, once the preamplifier's tail loop and bias have
settled. It is taken from the wake count. The logic drives the phase lines, cmp_clk, pd, pd_preamp,
dout[2:0], busy and `xfer`.
`xfer` is high only while the residue is valid and falls two clock steps before fb opens for the
next conversion. The next stage must sample vres while `xfer` is high, and `dout_valid` is `xfer`.

## Operating conditions of the benches

The bench pixel is an sg13_hv_nmos source follower (4 um / 0.5 um) behind a row-select transistor
whose gate is a boosted 3.6 V line, with a 20 uA column sink and 1.5 pF of column line. Its output
resistance is about 4 kOhm. The references come through 100 Ohm. The next stage is a 500 fF
cap_cmim behind a transmission gate driven from `xfer`. Each 1.2 V control line reaches the stage
through a kit buffer (sg13g2_buf_2).

## Logic flow

The logic is placed and routed as two blocks by the PDK's stock OpenROAD flow (ORFS, platform
ihp-sg13g2), each with one clock port and no generated clock. `gilfi_timing` runs on clk.
`gilfi_column` runs on its own cmp_clk port, as the array delivers the strobe, and its registers
capture on the falling edge through an inverter that synthesis adds, because the kit has no
falling-edge flip-flop. The generator's lines reach the column against a virtual copy of clk, whose
edges coincide with cmp_clk's. The constraints are in `flow/gilfi_timing.sdc` and
`flow/gilfi_column.sdc`, both with a 5 % derate (late 1.05, early 0.95).

| block | clock | inputs | outputs |
|---|---|---|---|
| `gilfi_timing` | clk, 2.5 ns | 0 to 0.5 ns after a clk edge | settled 1.0 ns before the next edge |
| `gilfi_column` | cmp_clk, 5 ns high (10 ns at the end of INIT) | dcmp 0.25 to 1.5 ns after cmp_clk rises; fin, ref_reset, integrate and rst_n 0 to 0.5 ns after a clk edge | rfl, rfh and dout settled within 1.25 ns of a clk edge |

The dcmp budget of 1.5 ns is about twice the comparator's decision time for an input 1 mV from VCM,
which the `comparator` bench prints as `decision_ns`: 0.43 ns at tt, 0.75 ns at ss_cold, 0.74 ns at
ss_hot and 0.30 ns at ff_hot in the clean-clone CI run.

`flow/flow.py` runs the flow on both blocks on one thread, then runs OpenSTA on each routed netlist
with its SPEF, one Liberty corner at a time (slow_1p08V_125C and fast_1p32V_m40C). It fails on any
unclocked register or unconstrained endpoint (check_setup), on a net without parasitics, on a
failed step and on a missing report or figure. Power is OpenSTA's report at typ_1p20V_25C with clk
at 400 MHz, cmp_clk at 6 strobes in 930 ns, the column's data inputs at one transition a strobe and
the generator's at two a slot. Everything it writes stays in `build/flow/`. The `flow` bench of
`signoff/gilfi.toml` runs it, and `make flow` runs it alone. The flow's `make lvs` is not used,
because it fails as installed.

| figure | `gilfi_timing` | `gilfi_column` |
|---|---|---|
| setup slack, slow / fast | 0.460 / 1.061 ns | 0.292 / 0.575 ns |
| hold slack, slow / fast | 0.305 / 0.126 ns | 0.296 / 0.125 ns |
| detailed routing violations | 0 | 0 |
| cell area | 4,293 um2 | 455 um2 |
| power at typical | 1,200 uW (0.16 uW a column over 7,680) | 4.75 uW |
| leakage at typical | 48.8 nW | 5.8 nW |

These are the figures of the `flow` bench in the clean-clone CI run. The run took 5.1 minutes of
wall time and 5.0 minutes of CPU time on one core (`flow_wall_s` and `flow_cpu_s`), most of it in
detailed routing.

## Running it

You need the tools of this machine: ngspice 45, xschem, Verilator, Icarus, Magic, KLayout, Yosys,
OpenSTA and OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, pytest,
cocotb and matplotlib, the IHP SG13G2 kit in `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list in `signoff/pending`.

Build the netlists, the layout and the Verilated logic, then run one bench at one corner while you
work:

    make all
    signoff sim signoff/gilfi.toml stage --corner tt

Run the unit tests and the whole sign-off of both configurations (`signoff/gilfi.toml` for the
stage, `signoff/integrator.toml` for the drawn core), as CI does:

    make check

The logic has a bench of its own, `sequencer`, which runs cocotb on Icarus around both logic
blocks as the stage wires them and has no corners:

    signoff sim signoff/gilfi.toml sequencer --corner tt

It converts 32 random levels (fixed seed, each at least 5 mV from a decision threshold) and a set of
start, sleep, mode and reset cases, with dcmp driven 3 ns after each strobe rises from the model's
comparator input (`model/gilfi_model/residue.py`). It checks every phase line of every slot step
by step against its own schedule table in `benches/sequencer_checks.py`, written from the table
"Phases" of "GILFI architecture". It also checks DOUT against the model's code while `xfer` is
high, the one-step gap between switches on one node, how early `xfer` falls before fb, and every
edge of pd_preamp against the traced pd. A second Icarus
run starts with every input unknown until rst_n is asserted and counts the output bits of both
blocks that are not 0 or 1 afterwards. It prints `failures` and `unknown_outputs`, and takes about
10 s of CPU.

These targets are not part of CI, and their results are recorded in the documents:

| target | what it runs |
|---|---|
| `make timing` | Yosys and OpenSTA on the timing generator alone, slow Liberty, 2.5 ns, 5% derate |
| `make crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml` (`doc/corners.md`) |
| `make plots` | the layout picture in `doc/`, from `layout/plot.py` |
| `make curves` | the datasheet's curves, from the tt run of `transfer` in a sign-off run folder (`RUN`, default `build/signoff/gilfi`) |
| `make datasheet` | the curves, then `doc/datasheet.md` from `doc/datasheet.in.md` and the `spec/values.csv` of both configurations' runs |
| `python3 doc/bench_times.py RUN ACCOUNTING` | the table of bench times below, from a sign-off run folder and the text of `dump-acct` over that run |

With the extracted integrator the whole stage simulates at about 40 to 65 s of CPU per simulated
microsecond with 0.5 ns steps, depending on the machine, because the extraction keeps every finger
of the OTA as a device of its own, and most of that time goes into the phase edges. The clean-clone
`.ci/run` of this release, on 33089df, took 2972 s on 8 cores, and its two sign-offs 2939 s of wall
time and 301 CPU minutes (17,995 s user and 87 s system, from GNU time). The `stage` deck at tt, run
alone on the same machine with `signoff sim`, took 64.7 s of CPU per simulated microsecond, so the
sign-off cost about 279 stage-equivalent microseconds. In that run `transfer`'s longest corner took
29.2 of its 45 minutes, `range` 12.1 of 25, `stage` 8.6 of 20 and `flow` 5.2 of 15, each more than a
third of its guard. On 2 cores of the same speed the same work would take about 150 minutes (an
estimate from the CPU time), past CI's 120 minutes.

Earlier clean-clone runs of the same benches took 146 CPU minutes (396aa42, 1529 s) and 198 CPU
minutes (fece335, 1889 s) on faster machines. The targets must hold on the slowest machine, and
`signoff/pending` lists `ci_time` until they do. The table below is from the run of 396aa42.

In that run every bench ended within a third of its `minutes`, the guard after which signoff
stops a run, which is meant to let a machine 1.5 times slower with crowded cores still pass. The
table gives each bench of `signoff/gilfi.toml` in that run: its runs (corners and mismatch samples), the transient time that
one run simulates (a count that no machine changes), the CPU time of all its runs and the wall time
of its longest run. A deck's CPU time is that of its own ngspice process. A command's is what its
simulations printed, plus the tools that it runs besides ngspice. The planted faults' reruns come
last.

| bench | runs | simulated us a run | CPU (min) | longest run (min) | minutes |
|---|---|---|---|---|---|
| `transfer` | 4 | 30.1 | 61.1 | 12.8 | 45 |
| `range` | 12 | 4.5 | 43.8 | 5.0 | 25 |
| `stage` | 4 | 3.7 | 9.0 | 3.6 | 20 |
| `loop` | 4 | 0.0 | 0.3 | 0.1 | 30 |
| `comparator` | 4 | 2.7 | 1.8 | 0.5 | 30 |
| `power` | 1 | 2.5 | 1.7 | 1.7 | 20 |
| `sleep` | 1 | 3.0 | 0.4 | 0.4 | 20 |
| `startup` | 4 | 13.0 | 0.5 | 0.1 | 30 |
| `wake` | 4 | 2.8 | 7.1 | 1.8 | 25 |
| `noise` | 4 | 0.0 | 0.7 | 0.7 | 10 |
| `sequencer` | 1 | 0.0 | 0.1 | 0.1 | 30 |
| `flow` | 1 | 0.0 | 3.0 | 3.6 | 15 |
| fault column_strobe_edge (sequencer) | 1 | 0.0 | 0.2 | 0.2 | 30 |
| fault comparator_clamp_gate (comparator) | 4 | 2.7 | 2.5 | 0.6 | 30 |
| fault lshift_output_node (stage) | 4 | 3.7 | 11.8 | 3.0 | 20 |
| all | 53 | | 143.9 | | |

The table was made by `python3 doc/bench_times.py RUN ACCOUNTING` from the run folder and the
machine's process accounting over the run (`accton` and `dump-acct`, from Debian's `acct`). The
benches account for 144 of the 146 CPU minutes, and signoff's own work (extraction, DRC, LVS and
the integrator's ratio samples) for the rest. `transfer` runs its conversions beside the model's
block runs, two simulations at a time, 12.8 minutes a corner while the other benches crowd the
cores. Its guard is 45 minutes and the flow's 15, so that each is at least three times its longest
run. The level-shifter fault now reruns `stage` at the four corners instead of `transfer` at tt.

## Documents

- `doc/datasheet.md`: the user guide with every row's typical and worst value, the curves, area and
  power, written by `doc/datasheet.py` from the clean-clone CI run.
- `doc/design_review.rst`: the cases found in the plan and the run that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/corners.md`: the crossed corners and what each block gave there.
- References: "Noise Suppression Effect of Folding-Integration Applied to a column-parallel 3-stage
  pipeline ADC in a 2.1 um 33-megapixel CMOS Image sensor" for the residue recursion and the CMS
  noise transfer, and "Noise Analysis of a Serial Multiple Sampling in Back-Illuminated CMOS Image
  Sensor" for CDS and CMS transfer functions.
