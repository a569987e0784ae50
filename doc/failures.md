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
