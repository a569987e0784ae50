Design review
=============

The plan was reviewed before design by reviewers who had not taken part in it. They worked concrete
cases through the requirements and the plan, and reported only faults that they could show. A
second review of the plan added cases S1 and S2. The table gives each case, its severity, the fix,
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Precharges moved only the far plates while the X side floated, so the capacitors kept
       charge that followed the code and the previous conversion (1 to 10 mV in Vres1).
     - Breaks reconstruction and the model rows
     - X side held at VCM in every precharge (rfl with cmx in each cycle, rfl and prf with cmx,
       sx and az before INIT), precharge switches of four units, 15 ns and 7.5 ns resets.
     - ``transfer`` bench, full-scale level before the lowest, high and low levels alternating,
       at every corner.
   * - R2
     - The preamplifier's output level spread 2:1 over corners and put up to 1.8 V on the 1.2 V
       StrongARM gates.
     - Breaks function (gate overstress)
     - Tail set by VCM across an rppd resistor of the load's type through a local loop, and
       clamps between the outputs.
     - ``comparator`` bench, rows ``comparator_window_low`` and ``comparator_window_high`` at
       every corner, planted fault ``comparator_clamp_gate``.
   * - R3
     - In INIT the OTA alone moved the 1.2 pC of both capacitors and slewed for 44 to 49 ns.
     - Risks reconstruction at ss, cold
     - The X side stays on the VCM line through cmx and sx for the first 80 ns of INIT.
     - ``transfer`` bench with a level of 0.96 V, at ss_cold.
   * - R4
     - A 400 MHz sequencer in every column would draw about 0.43 mW, unseen by ngspice.
     - Breaks active power
     - Logic split into ``gilfi_timing``, shared by the array, and ``gilfi_column``, clocked by
       the strobe at decision rate.
     - ``flow`` bench: OpenSTA's power at the typical corner for each block (1.20 mW for the
       shared generator, 4.75 uW a column).
   * - R5
     - The model missed the sampling gain of INIT and of the later samples, 2.5 to 12 mV of
       Vres1 at 0.9 V.
     - Breaks the model rows
     - The model takes the sampling gains from a block run at the same corner.
     - The plates of every sample read in the held conversions, through the bench pixel, column,
       switches and the stage's own gate path, at each corner; rows ``model_low_noise`` and
       ``model_fast``.
   * - R6
     - CI time was undercounted, 21 to 28 minutes before the build.
     - Risks the CI time
     - Simulation rate measured and recorded in the README (44 s of CPU per simulated
       microsecond at tt), two releases in the wake bench, the planted fault on a DC bench.
     - ``.ci/run`` prints its wall time.
   * - R7
     - The noise budget left out the OTA's noise held at INIT and at the transfer.
     - Risks the noise row at ff, hot
     - The noise bench adds the OTA noise held at INIT, at every integration and at the
       transfer.
     - ``noise`` bench at every corner, at 85 C.
   * - S1
     - No signal told the next stage when to connect to vres and when to let go, so a next stage
       sampling late in a back-to-back slot stores VCM instead of Vres1 (up to 0.5 V of error).
     - Breaks function at the next stage
     - The timing generator drives ``xfer``, high only during the transfer and falling two steps
       before fb opens. ``dout_valid`` is ``xfer``. The benches drive the next stage's switch
       from it.
     - Every conversion bench samples Vres1 through the ``xfer`` switch, and the project row
       ``transfer_strobe_lead`` of the ``stage`` bench holds ``xfer`` falling at least 1 ns
       before fb opens, both at the switch gates, at every corner.
   * - S2
     - ``gilfi_column`` is clocked by ``cmp_clk``, a register output, which the stock flow's
       single clock leaves untimed, so the slack rows could pass with DOUT miscounting.
     - Breaks the slack rows
     - Two blocks, each with one clock port and no generated clock: ``gilfi_column`` on its own
       ``cmp_clk`` port, ``dcmp`` constrained by twice the comparator's decision time, the
       generator's lines against a virtual copy of clk, and a flow that fails on any unclocked
       register or unconstrained endpoint.
     - ``flow`` bench, rows ``sequencer_setup_slack``, ``sequencer_hold_slack`` and
       ``sequencer_route``; ``decision_ns`` of the ``comparator`` bench at every corner.

Drawn integrator
----------------

The plan for drawing and extracting the integrator was reviewed in the same way before it was
drawn, and cases L1 to L4 came from that review. Cases B1 to B3 were open risks of the first cut
that were closed with the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Command benches named only the leaf cells and their decks included the integrator's SPICE,
       so the reconstruction and noise rows would have run on the schematic core.
     - Breaks reconstruction and noise as specified
     - ``integrator`` is a listed cell with its layout, ``spice/gilfi.spice`` no longer includes it,
       and ``transfer`` and ``noise`` name it in ``cell``.
     - Each command prints where its integrator came from; the logs of ``transfer`` and ``noise``
       say "integrator from the extracted layout".
   * - L2
     - The noise bench picked OTA devices by instance name, which the flat extracted netlist
       renumbers, so the estimate would have dropped the OTA's noise silently.
     - Breaks noise silently
     - OTA devices are picked by their terminals on the OTA's own nets, resistor chains are merged,
       and the bench fails when the merged count differs from the OTA's.
     - ``tests/cases/test_ota_devices.py`` (renumbered names, a bent resistor, a missing device);
       ``noise`` at tt on the schematic (23 devices) and extracted (86 segments, 23 devices).
   * - L3
     - X was not a port of the integrator, so the noise bench could not hold it at DC.
     - Breaks noise
     - ``x`` is a port, labelled on its metal.
     - ``noise`` at every corner.
   * - L4
     - In the drawn core the OTA's inverting input and X would be one net, so the loop bench could
       not break the loop without changing the circuit.
     - Breaks the phase margin row
     - The OTA's inverting input is its own net and port ``xt``. ``spice/gilfi.spice`` joins ``x``
       and ``xt``, ``benches/held.spice`` and ``loop.sp`` break the loop between them, and
       ``integrator_open.spice`` is gone.
     - ``loop`` on the extracted core at every corner.
   * - B1
     - The bias generator's start-up fired only on a supply ramp or a pd release, so a core that
       stopped while running stayed off.
     - Breaks start-up
     - A weak pull-up on the kick node, overridden while the core carries current.
     - ``startup`` with the core's gates clamped to zero current and released, at every corner.
   * - B2
     - During power-up the preamplifier outputs reached 2.7 to 3.3 V on the StrongARM's 1.2 V gates.
     - Breaks function (gate overstress)
     - A weaker bias kick and a diode pair on each output brought the peak to 1.08 to 1.35 V. The
       preamplifier held off through power-up (U1) brings it within 1.1 V.
     - ``comparator`` with pd released at both input ends, rows ``comparator_window_low`` and
       ``comparator_window_high``.
   * - B3
     - A slot that ended with no start behind it opened fb and closed az on the same clock step.
     - Breaks the non-overlap rule
     - In idle, az waits one step for fb.
     - Row ``phase_gaps`` of ``stage`` (every pair of switches on csb, f, cst and vres), at every
       corner.

Error model, logic and datasheet
--------------------------------

The plan for the error model, the logic's bench, reset test and flow, and the datasheet was reviewed
in the same way after the drawn core was measured. Cases T1 to T5 came from that review, and the held
mode was found beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The sampling deficit was sized from ideal 35 ns windows at two levels. A later sample settles
       with a time constant of about 13 ns, so each nanosecond of window moves Vres1 by about 3 mV,
       and the deficit bows between two levels.
     - Breaks the model rows at ss
     - The plates are read where each X-side switch opens, through the stage's own gate path (kit
       buffer, level shifter, switch units) on the 2.5 ns grid. A separate sampling run took them
       at each of the 8 levels until the fourth step (U2). Since then they come from the held
       conversions at their own levels (four at M = 6, two at M = 1), interpolated between them.
     - Rows ``model_low_noise`` and ``model_fast`` of ``transfer`` at every corner, each level's
       model and transistor Vres1 printed; both met in the clean-clone run (1.73 mV and
       0.79 mV at the worst corner).
   * - T2
     - The fast mode's INIT lasts 135 ns, and the column read at the end of INIT already carries
       INIT's deficit, so a model fed with it would count INIT twice.
     - Breaks the model rows
     - The plates at M = 1 are read at the end of its own 135 ns INIT in the held conversions. The
       model's input is the settled column of the pixel calibration, and ``transfer`` prints the
       column just before each INIT.
     - Rows ``model_low_noise`` and ``model_fast`` at every corner.
   * - T3
     - The column registers are clocked by a register output of the timing generator through an
       inverter of synthesis' own, which a generated clock cannot time, and both Liberty corners in
       one session mix a generated clock's latency.
     - The flow stops or prints slack that cannot be trusted
     - Two blocks, each with one clock port: ``gilfi_timing`` on clk, ``gilfi_column`` on cmp_clk
       with dcmp delayed by the comparator's decision time. Slack from OpenSTA on each routed
       netlist with its parasitics, one corner at a time with a 5 % derate. The script fails on any
       unclocked register or unconstrained endpoint.
     - Rows ``sequencer_setup_slack``, ``sequencer_hold_slack`` and ``sequencer_route`` of ``flow``.
   * - T4
     - Nothing held a start while the stage woke. A start given at once after sleep fell, or after
       a reset, began INIT 17.5 ns later, while the stage needs 0.5 us to meet 4 mV.
     - Breaks wake-up in use
     - Whenever pd falls the timing generator counts 200 steps (0.5 us) and holds a start given in
       that time until the count ends. Sleep during the count raises pd and restarts it.
     - ``sequencer`` cases: start at once after reset, start at once as sleep falls, sleep again
       during the count, reset in the middle of a conversion then a start. Each checks that busy
       rises exactly 200 steps after pd falls.
   * - T5
     - The added model runs would take CI past 180 CPU minutes, too long for a 2-core machine.
     - Breaks CI on a smaller machine
     - Both transfer modes in one run, the first conversion of every bench at 0.6 us, one release
       in ``wake``, the model's rows and faults at tt alone, a sampling run whose conversions end
       at their last sample in three parts, and the model bench's block runs side by side.
     - ``.ci/run`` prints its wall time and the CPU time of the sign-off. The clean-clone run of the
       third step took 1553 s and 182 CPU minutes, 2 minutes over. The fourth step's targets and
       figures are under U2.
   * - Held mode
     - A start held over during a conversion took the mode on the pin at the slot end, so a mode
       change after the pulse changed the held conversion.
     - Breaks function (wrong M)
     - The mode is stored at the pulse and a held start begins in that mode.
     - ``sequencer`` cases: held starts in the random conversions and in the start cases, with the
       mode pin changed after each pulse, every phase edge checked in the mode of the pulse.

Fourth step
-----------

The plan for a sign-off that holds on any machine, the noise stretch row and the comparator held
through power-up was reviewed in the same way after the third step was measured. Cases U1 to U5
came from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - A delayed release of the whole comparator would bring the power-up overshoot back, because
       the tail loop's sense node rested at 0 V in power-down, and a 0.3 us delay is shorter than
       the bias generator's start-up.
     - Breaks ``comparator_window_high`` at ss, cold and the crossed corners
     - The sense node is precharged to VCM in power-down and the loop is released with pd. The
       preamplifier's tail is steered to ground, both outputs at 0 V, while ``pd_preamp`` is high,
       which the timing generator holds 160 steps (0.4 us) after pd falls through a level shifter
       of its own.
     - ``comparator`` bench with pd and ``pd_preamp`` through a kit buffer and a level shifter:
       highest output 0.95 V (ss_cold) and tail current within 0.11 % of its settled value at the first
       strobe at the worst corner of the clean-clone run, and 0.96 V at the worst crossed corner
       (``make crossed``). ``wake`` (0.50 us, the first conversion within 0.06 mV of a settled one), ``decision_ns`` and ``sequencer``, which checks
       every ``pd_preamp`` edge in both modes, through sleep and through reset.
   * - U2
     - Side-by-side runs shorten the longest chain but not the CPU time, so the sign-off would stay
       near 195 CPU minutes and ``transfer`` near its time-out on a slower machine.
     - Breaks the reconstruction and model rows on a slower machine, and CI on 2 cores
     - The sampling run's three parts are gone: the plates come from the held conversions, which
       already read them. The ``model`` bench is folded into ``transfer``, which runs its conversions
       beside its block runs, two simulations at a time. The benches other than ``transfer`` take
       1 ns steps. The guards are at least three times each bench's longest run in the
       clean-clone run (``transfer`` 45 minutes, ``flow`` 15).
     - Clean-clone ``.ci/run``: 1529 s wall and 146 CPU minutes of sign-off CPU time, every bench
       within a third of its minutes, as the README's table of bench times shows. Open again: a
       second clean-clone run of the same benches on a slower machine took 198 CPU minutes and
       ``transfer`` 18.4 of its 45 minutes, and ``signoff/pending`` lists ``ci_time``.
   * - U3
     - The noise plan scaled every term with the capacitors, but the transfer term is set by the
       next stage's 500 fF, and the OTA's noise cannot fall below the floor set by its current
       sources.
     - The stretch row would pass by under 1 %
     - Budget the noise phase by phase and limit the bandwidth that the next stage sees. The
       capacitors grew 1.5 times (190 fF units), a 15 kOhm rppd now sits between the OTA and vres,
       and the OTA was resized with a 0.85 pF output capacitor, which the transfer's phase margin
       needed and which also narrows the band of the noise held at INIT and in the integrations.
     - ``noise`` at every corner at 85 C on the redrawn, extracted core in the clean-clone run,
       each term printed and set against its budget in the datasheet: 85.3 to 90.9 uV against the
       110 uV stretch row, and at most 91.8 uV at the crossed corners (``make crossed``). Only kT/C
       (66.9 uV at ff_hot) and the next stage's term land within 5 % of their budget. The OTA's held
       and sampled terms come out 17 to 45 % under it, because CC narrows their band, and flicker
       noise 12 to 23 % over it. The first cut, with the capacitors scaled alone, showed that the
       held noise read at the summing node does not fall with the capacitors (``doc/failures.md``,
       "Noise to the stretch row").
   * - U4
     - A larger Cs raises the later sample's deficit, which the fixed windows cannot absorb.
     - Breaks ``reconstruction_low_noise_stretch``, risks ``model_low_noise``
     - Choose Cs from the plates and ``transfer`` at ss, hot and ss, cold with candidate units in
       the schematic, before the array is redrawn. Units of 158 fF and 190 fF were run against the
       126 fF of the third step, and 190 fF was kept.
     - ``transfer`` at ss_hot and ss_cold with each candidate in the schematic (the table in
       ``doc/failures.md``): reconstruction 0.57 to 0.78 mV and the model within 1.13 mV at M = 6.
       ``transfer`` at every corner on the redrawn, extracted core in the clean-clone run:
       reconstruction 0.91 to 1.28 mV at M = 6 and 0.31 to 0.44 mV at M = 1 against the 1.5 mV
       stretch rows, and the model within 1.40 mV (M = 6, tt) and 0.80 mV (M = 1, ff_hot) against
       2 mV.
   * - U5
     - A merged-finger netlist's acceptance test could not fail, and what a merge moves would go
       unchecked.
     - Every extracted figure untrustworthy
     - No merged netlist: every bench runs Magic's netlist as signoff extracts it.
     - None needed. Each extracted run's ``cells.spice`` says "integrator, extracted by Magic".
   * - Short sleep
     - A start on the step after a one-step sleep began as pd fell, preamplifier off.
     - Breaks wake-up in use
     - No start while pd is high.
     - ``sequencer`` case: one-step sleep while awake, start on the next step.

