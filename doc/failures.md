# Design failures

Each note gives what failed, why, and what was changed.

## Operating point of the whole stage

The operating point failed with NaN on every node. At time zero every switch is open, so the
sampling nodes and the summing node have no DC path, and the OTA sits open loop. The bench rig now
sets `rshunt` on every node. 1 TOhm was enough at tt but still failed at ff, 3.63 V, 85 C, so the
rig uses 100 GOhm, which drains 15 pA (under 0.1 mV from a 400 fF node in 2 us).

## Simulation rate

The first stage run took 193 s of CPU per simulated microsecond. The 400 MHz clock came from an
analog pulse through an ADC bridge, which forced analog breakpoints at every edge. The clock is now
an XSPICE digital oscillator that reaches no analog node, and the rate is 44 s/us at tt. Both rates
are from `signoff sim` of the `stage` bench on the schematic.

## Timestep too small at a level-shifter flip

With the digital clock and steps of up to 1 ns, ngspice stopped with "timestep too small" where a
level shifter's cross-coupled pair flipped, at a different place for each integration method. The
rig's decks now limit the step to 0.5 ns. With that limit, reltol = 1e-3 moved the residue by
35 uV against 1e-4 and halved the run time, so the rig uses 1e-3.

## Reset of the Verilated logic

A reset that is low from time zero never reset the Verilated registers, because they only see a
falling edge. The rig's reset now starts high, falls at 1 ns and rises at 5 ns.

## Two conversions from one start pulse

A start pulse held over two clock edges started a second conversion through the pending flag. The
timing generator now starts on the rising edge of start only.

## Column range at the low supply

At vdda = 2.97 V the bench pixel could not drive the column above 1.9 V, because the row-select
transistor's gate sat at vdda. The bench now drives the row-select gate from a boosted 3.6 V line,
and the floating diffusion from a bench source of up to 3.3 V.

## Library name from vlnggen

`ngspice vlnggen` names its library after the first `.v` file it is given, and with SystemVerilog
sources only it wrote a hidden file `.so`. The Makefile links the wrapper in as `gilfi_cosim.v` and
passes `-sv`.

## Comparator decisions with hysteresis

With the SR latch's NAND gates directly on the StrongARM nodes, the load depended on the latch
state, and the comparator decided a 1 mV input wrongly after a large one. Two inverters on each
side now isolate the StrongARM from the SR latch.

## Bias current budget

About 10 uA in each core branch of the beta multiplier plus 15 uA of outputs would draw 35 uA,
over the 25 uA budget. The core runs at 4 uA a branch, for 23 uA in all at tt.

## Residue offset from switch turn-off

At M = 6 every later cycle moved the residue up by 18 mV, so Vres1 stood 0.09 V above its ideal
value and the residue range missed its 1.1 V limit in 3 of 12 mismatch samples at tt. The level
shifter drove a switch's NMOS gate from the slow PMOS rise of one latch node and its PMOS gate from
the fast NMOS fall of the other, so the NMOS stayed on 0.8 ns longer and a switch of four units put
16 fC on 400 fF as it opened. Both outputs now follow the same latch node and land within 20 ps of
each other, and the unit switch's PMOS went from 6 um to 7 um so that the two channel charges cancel
at VCM. The residue range at tt (nominal) went from 1.07 V to 1.00 V above VREFL (`signoff sim` of
the `range` bench without mismatch, schematic).

## Noise of the OTA's bias lines

The first noise estimate over the corners gave 185 to 206 uV at 85 C (`signoff run`, schematic). Two
causes were found. The flicker part was read from the summing node's input-referred spectrum at 1
kHz, where the junction leakage noise of the open switches and the bench's DC paths dominate and
fall faster than 1/f, so the 1/f line drawn through it stood ten times too high. The bench now reads
the summing node's own spectrum at 10 kHz. The OTA's bias lines also carried the bias generator's
and the bias branch's thermal noise up to tens of MHz, where the mirror's phase shift lets it
through to the output. A 2 pF MIM capacitor on the 10 uA input diode's line puts its pole at 8 MHz.
A second one on the top sources' gate line lowered the estimate by under 1 uV but was slewed by 5 uA
for 0.6 us after power-down, so the conversion 0.5 us after release missed by 47 to 183 mV at tt and
ss, and it was taken out again. The estimate is now 147 to 154 uV over the corners (the clean-clone
`signoff run`, schematic), against 160 uV.

## Operating point of the noise decks at ff, 85 C

With the summing node held at DC by 1 TOhm from the output, the operating point of the transfer
phase failed at ff, 85 C. The noise decks now use 10 GOhm, which is negligible against Cint above
1 kHz, and a nodeset at VCM.

## Noise margin before drawing

The noise estimate stood at 147 to 154 uV at 85 C against 160 uV, and the extracted core had to
reach 144 uV or less. The OTA's held noise was 58% of the noise power at ff, 85 C, and its current
sources' gm was 0.88 times that of the input pair. Each step below is a `signoff sim` of the `noise`
bench at ff_hot on the schematic.

| attempt | change | noise at ff_hot | phase margin |
|---|---|---|---|
| start | Cs 4 and Cint 8 units of 101 fF, input pair 40u/2u, mirror 6u/2u | 154.1 uV | 73.8 deg |
| 1 | units of 126 fF (9.13 um) | 144.7 uV | not run |
| 2 | input pair 80u/1u: gm/Id from 9.5 to 16 | 134.2 uV | 66.2 deg |
| 3 | mirror 4u/4u for a higher Vdsat | 131.7 uV | 58.0 deg, missed |
| 4 | mirror 3u/2u instead, and MNrep 1u/2u to keep the mirror 0.13 V out of triode at ss, cold | 133.1 uV | 68.1 deg |

The longer mirror of attempt 3 put its pole too low, so attempt 4 kept L and raised Vdsat with a
narrower device. The current sources' gm is now 0.45 times the input pair's. With the drawn core in
place of the estimated wire loads, the extracted estimate is 128.2 uV at ff_hot and 122.8 to 128.2 uV
over the corners (the clean-clone CI run, extracted integrator), because the extracted load on vres
and F lowers the held noise.

## Bias generator that stays off

A core that stopped while vdda was steady never started again, because the kick node was drained
while running and only a supply ramp or a pd release lifted it. The `startup` bench now clamps the
core's gates to their zero-current levels for 0.5 us and lets go. Without a fix the core stayed at
zero current and the bench found no settling time. A weak pull-up on the kick node (M13, 0.5u/20u,
off in power-down) lifts it whenever M12 sees no core current, and the core restarts in 0.20 to
0.24 us (`signoff sim` of `startup`, schematic). Once running, M12 holds the kick low against M13.

## Comparator output during power-up

The `comparator` bench now releases pd with the input at 0 V and at vdda and includes the whole
power-up in its highest output. The preamplifier outputs then peaked at 2.7 to 3.3 V, against the
1.1 V that the StrongARM's 1.2 V gates allow, for about 0.3 us after each release. Two causes were
found. The bias generator's kick (200 uA) pulled its core 7 times past its settled current, and the
tail loop then overdrove the tail while its 1 pF settled. Each attempt is a `signoff sim` of
`comparator` over the four corners, schematic.

| attempt | change | highest output |
|---|---|---|
| 1 | kick device M10 from 0.5u/4u to 0.5u/20u and 0.5u/40u | 2.35 V and 2.04 V |
| 2 | a diode pair (HV 0.45 um over LV 0.13 um) from each output to vssa, 2, 8 and 20 um wide, with M10 at 0.5u/20u | 1.42, 1.34 and 1.26 V; at 20 um the lowest output fell to 0.32 V at ff, hot |
| 3 | tail loop pair at 10:1 instead of 3:1, for 1.1 times the tail current at start-up | 1.46 V, reverted |

The design keeps M10 at 0.5u/20u (start-up in 0.34 us at worst) and the 8 um diode pairs. The
highest output is 1.08 V at ff, hot and 1.35 V at ss, cold (the clean-clone CI run), where the
diodes' knee sits highest. The row `comparator_window_high` stays open with that figure. A tail that
cannot overshoot, such as one held off by a delayed release until the loop has settled, is the next
step.

## Integrator instances with m

With the integrator as a listed cell, signoff writes the tgate subcircuit twice in a bench's cell
file, and ngspice then refused every tgate instance that carried `m` ("0 formal but 1 actual
params"). Each switch unit is now its own instance, which also gives each unit its own mismatch draw.

## fb and az at the end of a conversion

The `stage` bench's new non-overlap figure was 0.48 to 0.71 ns against 1 ns. When a slot ended with
no start behind it, the timing generator opened fb and closed az on the same clock step, so the gap
was only the level shifters' skew. In idle, az now waits one step for fb to open, and the least gap
is 2.95 ns (`signoff sim` of `stage`, schematic).

## Timing generator at 400 MHz

A synthesis onto the slow Liberty (1.08 V, 125 C) with a 5% late derate gave -2.66 ns of setup slack.
The path ran from the 9-bit step counter through a subtraction, a modulo 40 and the phase decode.
The generator now keeps one-hot segment flags, a position within the segment and a cycle count, and
each phase is decoded from one flag and one small compare. The slack is +0.66 ns (`make timing`).
The phase lines were compared with the previous design over 2.26 million cycles of directed and
random stimulus in Icarus, with no difference, before the idle change above was made.

## OTA devices in the extracted netlist

The noise bench picks the OTA's devices by their nets. On the extracted core it first found 25
devices where the OTA has 23, because each bias resistor is drawn in bent segments that Magic
extracts as a series chain. A chain of resistor segments now counts as one resistor, and the nets
that only its segments reach count as the OTA's, so every segment's noise is kept.

At tt and 85 C the bench gives 131.8 uV with `--schematic` (23 OTA devices, held noise 108, 138 and
157 uV at INIT, integration and transfer) and 124.1 uV on the extracted core (86 device segments
that merge to 23, held noise 95, 121 and 148 uV), both from `signoff sim` of `noise`. The held parts
fall on the extracted core because its wiring loads vres and F more than the estimates did.

## Start given while the stage wakes

With the `wake` bench's start moved to 20 ns after the power-down release, the timing generator as
it stood began INIT at once, while the bias generator was still starting. That conversion missed
the settled one by 107 mV (`signoff sim` of `wake` at tt). The timing generator now counts 200
steps (0.5 us) whenever pd falls and holds a start given in that time until the count ends. The
same run then gave 0.50 us and 0.02 mV. The `sequencer` bench found 2346 failures on the old
timing generator, among them every start given during a wake count and every held start whose mode
changed after its pulse.

## Power grid of the logic blocks

The flow platform's power grid stopped on both logic blocks (PDN-0185), because its rings and its
75.6 um strap pitch need a core about 40 um wide. `flow/pdn.tcl` draws Metal1 rails and TopMetal1
straps at 15 um instead.

## Clock-tree dummy loads in the slack runs

After the timing generator gained its wake counter, the flow's clock-tree builder added six dummy
load cells to balance the tree. Their outputs drive no net, so the parasitic annotation check of
the slack runs listed them as unannotated drivers and the `flow` bench stopped. The flow now builds
the tree with `-dont_use_dummy_load`, which also saves their power. The slacks are +0.29 ns (setup)
and +0.12 ns (hold) in `signoff sim` of `flow`.

## Conversion runs against PWL decks at reltol = 1e-3

The held-integrator deck of the error model, whose phase lines are PWL sources, gave Vres1 5 mV
lower at reltol = 1e-3 than at 1e-4 and 1e-5 (ss, hot), which agree within 0.1 mV. Between the
PWL edges ngspice took long steps that only the truncation error limited. `.option trtol=1`
brought it within 0.1 mV of 1e-4 at 18 % less time than 1e-4, so every block run of the model uses
reltol = 1e-3 with trtol = 1. The rig's conversion runs, whose steps the 400 MHz logic events and
the 0.5 ns limit set, gave the same 16 residues to six digits with trtol = 1 added (`transfer` at
tt), so the rig keeps its settings.

## Timestep too small in a block run

Under the level-shifter fault, the first M = 6 part of the sampling run stopped at tt with
"timestep too small" and "trouble with node vrefl", 0.24 us into its third conversion, in the
middle of an integration where no line switches. A one-conversion held deck had stopped the same
way at tt. Both took steps of up to 2.5 ns. The sampling parts now take steps of up to 1 ns: they
ran at all four corners and under the fault, in about the same CPU time, since the phase edges set
most of the steps, and moved the later samples' plates by up to 0.21 mV against 2.5 ns. The held
decks keep 2.5 ns; in their final form (two decks through the bench pixel at reltol = 3e-4, below)
they ran at all four corners and under the fault.
When a run failed, the bench had reported the held deck that the failure stopped instead of the
failure itself; a stopped run now names itself as stopped, and the bench reports the first real
failure.

## Model against the transistors

The model rows compare the model's Vres1 with the conversion run's at every level, in absolute
terms. Each attempt below was run with `signoff sim` at tt and compared with the residues of
`transfer` at tt.

1. The plates were read where the X-side gate crossed mid-swing. The opening's charge injection had
   already kicked csb 20 to 30 mV below the column by then, and the kick decays through the
   source's impedance, which differs between the bench pixel and the held runs' stiff source. The
   model missed by 3.6 to 17.3 mV at M = 6 and by up to 2.3 mV at M = 1.
2. The plates were read once both switches had opened, as charges on the summing node. That needs
   the node's parasitic capacitance (317 fF, most of it the OTA's input pair, whose far plates move
   with the tail), and the node moved by 31 mV over the input range. The model's ramp then bowed by
   4.6 mV, against 1.1 mV on the transistors, and missed them by -1.3 to +4.8 mV.
3. The plates were extrapolated to the opening from 2 ns and 1 ns before it, and the injection was
   left to the held runs' shifts. The error then followed the codes by about 2 mV a decision,
   because the block runs held the strobe idle and the comparator's kickback at the end of INIT
   reaches the column through fin. With the strobe running, M = 6 came within -1.9 to +2.0 mV, but
   M = 1 still split by 1.8 mV between the two first decisions: the strobe's reset lands about
   0.85 ns before az opens, after the extrapolated readings, and the held runs' first decision was
   forced against the comparator's own at vin = 0.5.
4. The held runs now start at 0.25, 0.45, 0.55 and 0.75 with a first decision that agrees with the
   comparator's, and INIT's shift takes a term in that decision. M = 6 came within -0.8 to +1.4 mV
   at tt, and M = 1 still missed by up to 3.0 mV, about 2 mV low on average.
5. Two held conversions at M = 1 (0.25 and 0.75) now give M = 1 a shift of its own for INIT, its
   integration and the transfer, against the first decision. M = 1 then came within 0.66 mV at
   every corner (`signoff sim` of `model` at each corner against the residues of `transfer`), and
   `model_fast` is met. M = 6 stays high on average by 0.8 mV at tt, 0.8 mV at ss_cold, 1.5 mV at
   ss_hot and 2.1 mV at ff_hot, with the largest errors of 1.27, 1.30, 2.01 and 4.16 mV. At ff_hot
   the error falls with the level by about 6 mV over the range, which points at the five later
   samples: the held runs' stiff source and the bench pixel differ there in something that the
   shifts, linear in the output level, do not carry. `model_low_noise` stayed in `signoff/pending`
   with these figures.
6. Three causes were found, each by rerunning one block run at a corner and taking the model against
   the residues of the clean-clone `transfer` run at that corner:
   - The held conversions ran at reltol = 1e-3 with trtol = 1, which had come within 0.1 mV of 1e-4
     at ss, hot. At ff, hot their outputs lay up to 1.2 mV from 1e-4 at 0.5 ns steps, and the
     model's Vres1 moved by about 1.3 mV with them. reltol = 3e-4 came within 0.11 mV, and costs
     about 1.4 times the CPU time.
   - The held runs' outputs spanned 0.25 to 0.9 V, and the shifts, fitted against the output
     level, were carried out to the transfer levels' 0.06 and 0.94 V. Held runs at 0.04 with six
     decisions of 0 and at 0.96 with six of 1, in place of those at 0.45 and 0.55, took the model's
     error at ff, hot from 4.16 mV falling with Vres1 to within 2.84 mV with little slope.
   - The held runs' stiff source let the kick of each opening onto the column decay faster than the
     bench pixel does. Held runs through the bench pixel took 0.6 mV off the model's error at ss, hot.

   With all three (and the sampling run's 1 ns steps), the held runs at each corner put the model
   within 1.57 mV of the earlier clean-clone conversions at every corner, and the clean-clone CI run
   that followed gave 1.57 mV at tt, 1.21 mV at ss_cold, 1.37 mV at ss_hot and 1.36 mV at ff_hot
   (M = 1: 0.81 mV at worst). `model_low_noise` has left `signoff/pending`. The later
   shift's fit still leaves the last integration of each held run 0.5 to 2.6 mV above the others
   (its output is read 1 ns before xfer rises, 2 steps after sx opens, while the others are read
   22 steps after): a transfer shift taken from the model's own level after the last integration
   changed the errors by under 0.2 mV with the end runs in, and was not kept.

## CI time with the model

1. The clean-clone `.ci/run` that added the model, the logic bench and the flow took 2570 s on 8
   cores, and the sign-off 188 CPU minutes, against targets of 26 minutes and 180 CPU minutes. The
   spec check took 1833 s and the planted faults 693 s after it. signoff started the `model` bench
   after the 12 `range` samples and the four `transfer` runs, although it stands third in the
   configuration, and the level-shifter fault reruns that 10-minute bench alone at the end. The
   earlier changes of this step (both transfer modes in one run, the first conversion of every
   bench at 0.6 us, one release in `wake`, the drawn core's configuration beside the stage's) did
   not make up for the model's block runs, whose sampling run alone cost 6 to 7 CPU minutes in each
   of six runs.
2. The sampling run now ends each conversion three steps past its last X-side opening and goes
   idle, and runs as three parts (levels 1 to 4 and 5 to 8 at M = 6, every level at M = 1), each
   starting 0.25 us in from the level that the conversion runs take before its first. Its plates
   came within 0.04 mV of the whole-slot run at every corner (CI run's decks against the parts,
   both at 2.5 ns steps). The model bench runs its block runs five at a time, so its rerun under the
   level-shifter fault takes about as long as its longest deck (167 s in CI), and its rows now stand
   before the short benches' rows (signoff had started the benches in the order of their rows).
   `transfer` takes its block runs one at a time: the same held deck took 42 s of CPU alone,
   42 to 46 s eight at a time and 50 to 53 s sixteen at a time on the 8 cores, so a run beyond the
   cores costs CPU time in every run beside it. The unit tests run beside the sign-off, and GNU
   time reports each sign-off's own CPU time. The model's sixth attempt (above) then split the held
   conversions into two decks through the bench pixel at reltol = 3e-4, which took their CPU time
   from 207 s to 290 s a corner in CI. The clean-clone `.ci/run` took 1553 s (spec check
   1363 s, planted faults 169 s against 693 s), inside the 26 minutes, and the sign-off 182 CPU
   minutes (10,912 s), 2 minutes over the 180. `transfer` stayed the longest path at 21 to 23
   minutes a corner, and for its last 4 minutes it ran alone with four cores idle. The target stays
   open as `ci_time`; the levers left are the transfer's block runs two at a time once the other
   benches have ended, and a cheaper tolerance for the held decks that keeps the model within its
   margin.
3. On a second 8-core machine the same clean clone timed out in `transfer` at every corner, so the
   target became 150 CPU minutes with every bench within a third of its minutes. Runs of one
   bench at tt (`signoff sim`) showed where the time went: a `transfer` corner took 478 s for its
   16 conversions, 267 s for the two held decks and 368 s for the sampling run's three parts, and
   the `model` bench and its planted fault ran the held decks and the sampling run twice more at
   tt. Four changes followed:
   - The sampling run is gone. A first cut read its plates in the conversion runs themselves, at
     the same instants and through the same gate path, and the model agreed with the transistors
     within 1.51 mV. That fed the model with values from the very run that it is compared with,
     so it was dropped. The held conversions already read the same plates at their own levels
     (0.04, 0.25, 0.75 and 0.96 at M = 6, 0.25 and 0.75 at M = 1), and the model now
     interpolates each level's deficit between them. Recomputed from the clean-clone run's block
     runs, that put the model within 1.73 mV at tt, 1.24 mV at ss_cold, 1.47 mV at ss_hot and
     1.45 mV at ff_hot (M = 1: 0.79 mV at worst), and the level-shifter fault still moves the
     ramp's residue to 1.029 V.
   - The `model` bench is folded into `transfer`, whose rows at tt now hold the model's ramp, so
     the level-shifter fault reruns `transfer` at tt.
   - `transfer` runs its conversions beside the held decks and the short block runs, two
     simulations at a time. A first cut split the conversions into three runs (levels 1 to 4 and
     5 to 8 at M = 6, every level at M = 1) and ran three simulations at a time: alone at tt it
     took 6.1 minutes of wall time but 15.4 CPU minutes, and with all four corners side by side
     each corner took 16.6 to 17.4 CPU minutes, because the extra leads cost time and every run
     beyond the cores cost 19 to 28 % more in the runs beside it (the same held deck took 119 s
     alone and 153 s with twelve runs on eight cores).
   - Steps of at most 1 ns cost 8 to 17 % less than 0.5 ns, but moved the residues by up to
     0.32 mV at ss, hot, so only the benches whose rows have millivolts or nanoseconds to spare
     (`range`, `stage`, `wake`, `power`, `sleep`) take them. KLU gave the same 16 residues at tt
     to 10 uV in 6 % less time, but its run of four conversions at ff, hot took more than three
     times as long as the default solver's, so the default solver stays.

   A clean-clone `.ci/run` with the plates read in the conversion run took 1548 s on 8 cores and
   137 CPU minutes. The clean-clone `.ci/run` with the held conversions' plates took 1652 s and its
   sign-off 142 CPU minutes (8,537 s), with every bench inside a third of its `minutes`. The
   longest run was a `transfer` corner at 12.2 minutes against 45, and the model came within
   1.73 mV (M = 6, tt) and 0.79 mV (M = 1, ff_hot). `ci_time` has left `signoff/pending`. The wall
   time is 1.5 minutes over the 26 minutes of the third step's target, which the CPU-time target
   replaced: the level-shifter fault's rerun of `transfer` alone at tt took 9.3 minutes at the end.

## Comparator held through power-up

The comparator now keeps its preamplifier off until the tail loop has settled. In power-down MR1
precharges the loop's sense node rset to vref and MR2 opens RS, so the loop starts balanced and VCM
feeds no current. While pd_preamp is high (with pd, and for 160 clock steps after pd falls), MT2
dumps the tail current to vssa, MT1 keeps it from the pair and MT3 grounds the pair's sources, so
RL1 and RL2 hold both outputs at 0 V. The `comparator` bench drives pd and pd_preamp through a kit
buffer and `lshift` each, as the stage does. Over the four locked and five crossed corners the
highest output is 0.78 to 0.96 V, the lowest 0.35 to 0.39 V, and the tail current at the first
strobe is within 0.15 % of its settled value.

The first tail figure failed as a measurement. It was the sum of the balanced copy's two output
voltages, which follows the tail current only while the clamps and the output holds carry nothing.
The clamps do carry nothing with both inputs at VCM, but a check with a 0 V source in series with MT1
(gear, reltol = 1e-4, at tt, ss_cold and ff_hot) found the holds drawing 0.89 uA at ff, 85 C, 6 % of
the 14.2 uA tail. They take part of every change, so the sum showed 0.030 % where the tail current
moved 0.038 %. The bench now reads the channel current of MT1 (`ids` of its PSP instance), which
matched the series source to five digits. The same runs, taken to 6 us, put the tail current 2 us
after pd falls within 0.001 % of its final value.

## Noise to the stretch row

The clean-clone run of the third step gave 128.1 uV at ff, 85 C against the 110 uV stretch row. Its
terms were kT/C 81.9 uV, the OTA's noise held at INIT 51.4, at the integrations 53.6 and at the
transfer 53.6 uV, the next stage's 500 fF 35.2 and flicker 9.7 uV. Three changes were made
together: larger capacitors, an OTA resized for them, and a kit rppd between the OTA and vres that
limits the band in which the next stage samples the OTA's noise. On the redrawn, extracted core the
clean-clone CI run gives 85.3 to 90.9 uV over the corners at 85 C, and the datasheet sets each term
against its budget.

### Capacitor candidates

The capacitors were chosen before the array was redrawn, from `transfer` at ss_hot and ss_cold and
`noise` at 85 C, each a `signoff sim --schematic` with the candidate units in `cells/caparray.sch`,
the OTA scaled to 1.5 times its current and a 20 kOhm output resistor. A larger Cs leaves a larger
part of the column's step unsettled in the later samples, but on the schematic the reconstruction
error stayed within 0.2 mV of where it was.

| units | Cs, Cint | reconstruction, M = 6 (ss_hot, ss_cold) | model, M = 6 (ss_hot, ss_cold) | noise (tt, ff_hot) |
|---|---|---|---|---|
| 126 fF (before, 85 uA OTA, no resistor) | 504, 1008 fF | 0.73, 0.59 mV | 1.62, 0.85 mV | 128.2 uV at tt |
| 158 fF (10.21 um) | 630, 1260 fF | 0.70, 0.60 mV | 1.14, 1.01 mV | 113.9, 116.8 uV |
| 190 fF (11.2 um) | 756, 1512 fF | 0.57, 0.78 mV | 0.95, 1.13 mV | 108.3, 110.6 uV |

The 190 fF units were kept. They cost 1,730 um2 of array and leave the reconstruction and model rows
with their margins.

### Output resistor

With 20 kOhm (rppd, 1 um x 77 um) the next stage's capacitor still moved by 0.216 mV in the second
half of the xfer pulse at ss_hot (`stage`, schematic), against 0.027 mV with the resistor shorted,
because at ss, 85 C the resistor, the transmission gate and the 500 fF give about 16 ns and the
largest steps are over 0.5 V. At 15 kOhm (1 um x 58 um) the same run gives 0.030 mV, and the
transfer term rises from 17.6 to 19.9 uV at tt (`noise`, schematic). The `stage` bench now prints this figure and a project
row holds it to 0.1 mV at every corner.

That first figure was the change of the next stage's capacitor from the middle of the xfer pulse to
its end. On the redrawn, extracted core it read 0.23 mV at tt, although the capacitor had caught up
with the OTA's output within 0.01 mV. The bench pixel's next step (the signal level, 150 ns before
the next start) moves both plates of the floating Cs by 22 mV during the transfer, and the open sx
switch carries about 0.4 fC of it onto the summing node, so the held residue moves by 0.25 mV
(waveforms of the `stage` deck at tt, extracted). The row now reads the next stage's lag behind the
OTA's output at the middle of the pulse, which is what the resistor costs: 0.004 to 0.030 mV over
the locked and crossed corners. The coupling of the column's steps into the held residue is not
held to a row of its own.

### Held noise does not fall with the capacitors

With 1.5 times the capacitors and the OTA scaled with them, the OTA's noise held at INIT fell only
from 57.1 to 54.0 uV at tt on the schematic, where the plan expected 47 uV. The bench reads the
summing node x against ground and integrates to 10 GHz. Above about 100 MHz x and F move together
on the switches' resistance, and that part of the reading does not shrink with the capacitors. An
input pair of 80 um instead of 120 um changed the figure by 0.3 uV. The capacitors hold only the
difference across them: read as v(x) - v(F), the same run gives 63.5 instead of 101.9 uV held at INIT
and 70.6 instead of 129.1 uV at the integrations, before the sampling transfer. The bench keeps the
reading against ground, which is an upper bound. What brought these terms under their budget was
the output capacitor below, which narrows the band of the OTA's noise itself.

### OTA for the larger capacitors

The first cut scaled the OTA to 1.5 times its current (60 uA tail, 50 uA top sources). With the
output resistor in place the output sees only tens of fF in the transfer, and the loop crossed at
about 316 MHz, near the fold and mirror poles, with 15 deg of margin (`loop`, tt, schematic). No
sizing alone fixed that, so a MIM capacitor CC (0.66 pF at first) now loads the output to vssa. It holds the
transfer's crossover near 145 MHz and narrows the band of the noise held at INIT and in the
integrations, which fell from 54.0 and 56.0 uV to about 42 and 40 uV at tt on the schematic. The tail
went to 80 uA and the top sources to 65 uA for the slew into the capacitors and CC, and a shorter
input pair (96u/0.6u, gm/Id about 22) keeps the input and fold capacitance low. The current sources'
gm against the input pair's fell from 0.44 to 0.37. Going to 0.3 would take less current in the
bottom sources against the pair's, which slows the slewing and lowers the fold pole, so it was not
done.

Drawn 4 um long, the top sources' heavier gate line slewed for so long after power-down that the
first conversion after wake-up missed a settled one by 3.7 mV at ss_cold, against 4 mV. At 3 um the
same run gives 0.06 mV.

With 0.66 pF the extracted transfer phase kept 62.6 deg at ff_hot, the least of the four corners,
but only 59.0 deg at the crossed corner ss_hot_bcs, whose capacitors are small and resistors low
(`loop`, extracted). On the schematic at ss_hot_bcs, 0.8 pF gave 66.3 deg and 0.98 pF 70.2 deg
against 62.3 deg, while a larger Rbp gave 62.6 deg. A square CC of 0.8 pF grown in place shorted
vres to the substrate's net in extraction. Its Metal5 bottom plate most likely reached the Metal5
landing of the output's via stack, 1.2 um above the old plate's edge, which was not checked further. CC is now 27 um x 21 um (0.85 pF), in an OTA drawn 6 um wider to make room, and the
transfer keeps 67.4 deg at ff_hot and 64.1 deg at ss_hot_bcs (`loop`, extracted).

### Level-shifter fault

With the larger capacitors and the new OTA the planted level-shifter fault (the out inverter taking
its gate from the wrong latch node) moved `model_residue_high` from 1.0013 V to 1.0023 V at tt
(`transfer`, extracted), far short of its 1.02 V limit, so the row no longer caught it. The fault
makes a switch's NMOS gate cross 0.71 to 1.09 ns after its PMOS gate over the four corners, against
0.17 to 0.27 ns without it over the locked and crossed corners (clean-clone CI run and `make
crossed`). The `stage` bench now reads that skew at every switch edge
after level shifting, a project row holds it to 0.5 ns, and the fault is aimed at that row.

## Start after a one-step sleep

The wake count reloads on the edge after pd rises, and the start handshake read its top bit from
before that reload. When the stage was idle with its wake count ended, a sleep of exactly one step
followed by a start on the next step set busy on the same edge on which pd fell, with no wake
count at all. That conversion began with pd_preamp high for its first 160 steps, so INIT's strobe
and the first later strobes were taken with the preamplifier off. The `sequencer` bench had only
a one-step sleep inside a running wake count, where the top bit already read asleep. Its new case
(a one-step sleep while idle and awake, then a start on the next step) gave 116 failures on the old
timing generator (`signoff sim` of `sequencer`). The handshake now reads the stage as asleep while
pd is high, so the start is held and begins exactly 200 steps after pd falls, and the same run gives
0 failures. The transistor-level effect of the old behaviour was not rerun here.
