# GILFI datasheet

GILFI is the first conversion stage of one pixel column of a low-noise CMOS image sensor, on IHP
SG13G2. It samples the column line M times, integrates every sample on a switched-capacitor
integrator with one-bit feedback, and hands your next stage a code DOUT of 0 to M and a residue

    Vres1 = (M + 2)/2 x Vin - DOUT/2

with Vin and Vres1 taken above VREFL and VREFH = VREFL + 1 V. The first sample charges both
capacitors, so it carries three times the weight of the others. You convert a reset level and a
signal level and subtract the two results (digital CDS), which gives the stage the noise transfer of
correlated multiple sampling. The low-noise mode runs M = 6 in a 0.93 us slot and the fast mode
M = 1 in 0.465 us.

```
 column (vin) --smp--+                   cmx--VCM
                    CSB == Cs 756 fF == CST --sx--+-- X --(-)\
 VREFL --rfl--+ VREFH --rfh--+                   |     VCM-(+) OTA --+-- vo --15k-- vres --xfer--> next stage
                                                  +--az----------------+
                                                  +== Cint 1512 fF == F --fb-- vo
 vin --fin-- F     VREFL --prf-- F
 F --> preamplifier (3.3 V) --> StrongARM and SR latch (1.2 V) --> dcmp --> column logic
 timing generator (one for the array) --> phase lines --> level shifters --> switch gates
 constant-gm bias with start-up and power-down --> OTA, comparator
```

## Ports

| port | direction | domain | use |
|---|---|---|---|
| vin | in | 3.3 V | column line, VREFL to VREFL + 1 V |
| vrefl, vrefh, vcm | in | 3.3 V | references of 1.0 V, 2.0 V and 1.5 V, each from a buffer of at most 100 Ohm |
| vres | out | 3.3 V | Vres1 through a 15 kOhm rppd, for a next stage of 500 fF |
| smp, rfl, rfh, cmx, sx, az, fin, fb, prf | in | 1.2 V | switch phases from the logic |
| pd | in | 1.2 V | power-down, high to sleep |
| pd_preamp | in | 1.2 V | holds the comparator's preamplifier off, high with pd and for 160 steps after it falls |
| cmp_clk | in | 1.2 V | comparator strobe |
| dcmp | out | 1.2 V | decision to the column logic |
| vdda, vssa, vddd, vssd | supply | | 3.3 V and 1.2 V, each within 10 % |

The logic (`gilfi_timing`, one for the array, and `gilfi_column`, one a column) takes these inputs and
drives the phase lines, cmp_clk, pd, pd_preamp, dout[2:0], busy and xfer.

| signal | direction | use |
|---|---|---|
| clk | in | 400 MHz, one step is 2.5 ns |
| rst_n | in | asynchronous reset, low active |
| start | in | one conversion per pulse, however long it is held |
| mode | in | 1 for M = 6, 0 for M = 1, taken at the start pulse |
| sleep | in | power-down once no conversion runs |
| xfer | out | high while Vres1 and DOUT are valid (dout_valid) |
| busy | out | high from the first step of a slot to its end |

## Timing

busy rises at the clock edge that takes a start pulse. A gap of one step lets fb open, both
capacitors are then reset against VREFL with the X side held at VCM (15 ns), and INIT begins seven
steps (17.5 ns) after busy rises. INIT samples the column on both capacitors
(100 ns at M = 6, 135 ns at M = 1) and the first decision is taken in its last 10 ns. Each of the
M integrations lasts 45 ns. At M = 6 each later cycle resets Cs (7.5 ns), samples the column on it
(35 ns) and integrates, 100 ns in all. The transfer follows, during which the OTA holds Vres1 on
vres and `xfer` is high. Your next stage must sample vres while `xfer` is high and let go when it
falls, which is two steps before fb opens for the next conversion. A start during a conversion is
held over and begins when the slot ends, in the mode it had at its pulse.

Whenever pd falls (sleep released, or the first clock after a reset) the timing generator counts
0.5 us before it lets a conversion begin. A start given earlier is held over and begins when the
count ends. The first conversion after that meets the reconstruction limit (see `wake_up` below).

pd_preamp rises with pd and falls 160 steps (0.4 us) after pd falls. While it is high the
comparator's preamplifier has its tail current steered to ground and both outputs at 0 V, so the
1.2 V StrongARM gates see no overshoot while the bias generator and the preamplifier's tail loop
settle. The loop's sense node is precharged to VCM in power-down, so the loop starts balanced when
pd falls. The first strobe of a conversion comes 243 steps (0.6075 us) after pd falls, by which time
the tail current is within 2 % of its settled value (`comparator_tail_settling` below).

## Operating conditions

| condition | value |
|---|---|
| analog supply vdda | 2.97 to 3.63 V |
| logic supply vddd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| column source | source follower of about 4 kOhm output resistance, 1.5 pF of column line, 20 uA sink |
| input range | VREFL to VREFL + 1 V |
| load on vres | 500 fF behind a transmission gate on `xfer` |

The results below were simulated with the bench pixel (an sg13_hv_nmos source follower of
4 um / 0.5 um behind a row-select switch) at the corners tt (3.3 V, 1.2 V, 27 C), ss_cold and
ss_hot (2.97 V, 1.08 V, -20 C and 85 C) and ff_hot (3.63 V, 1.32 V, 85 C).

## Results

Every row of the sign-off, from the `signoff run` of both configurations that `.ci/run` made on a
clean clone of this release, with its 8 cores. "Extracted" means that the bench
simulated the integrator (OTA, capacitor array and switches) from its drawn layout, with capacitance
extracted by Magic, and the comparator, bias generator and level shifters as schematics.
"Schematic" means a bench without the integrator. "Model" rows compare or sweep the Python error
model fed from block runs at the same corner. The noise figure is an estimate from .noise runs and
sampled kT/C, because ngspice has no periodic noise analysis. The worst value is the one nearest
its limit over the corners, mismatch samples and temperatures that the row covers.

{{results}}

Every binding row is met. The reconstruction rows read Vin as the column when fin opens at the end
of INIT. With Vin the settled column level at levels spread evenly over the range, the low-noise
reconstruction stretch row of 1.5 mV fails at ss_cold, ss_hot and ff_hot. Both configurations end in
SIGNOFF PASS.

## Noise

The `noise` bench runs .noise on the extracted integrator held in each phase (INIT, integration and
transfer) with its loads, keeps the thermal noise of the OTA and the bias generator, adds the kT/C
of Cs, Cint and your next stage's 500 fF, and takes every part to the input through the sampling
transfer at M = 6. Each term below is in uV rms at the input after CDS, at 85 C, from the same run,
against the budget that the capacitors, the OTA and the output resistor were sized to. The ss
corners give the same figure, because both run at 85 C.

{{noise}}

The output capacitor CC narrows the band in which the OTA's noise is held at INIT and in the
integrations, so those terms come out below their budget, which scaled them with the capacitors
alone. The 15 kOhm output resistor limits the band in which your next stage samples the OTA's
noise, and that term falls to well under its budget. kT/C is set by the capacitors as extracted at
each corner, which are smallest at ff_hot. Flicker noise stands above its budget, mostly because the
input pair has less gate area than before (96 um x 0.6 um against 80 um x 1 um).

## Curves

The curves come from the `transfer` bench at tt of the same run (`make curves`). The noise curve
gives the noise after CMS and CDS against M, relative to M = 1: the bench pixel's keeps falling with
M, and that of a source with the same white level and 10^4 times its 1/f noise levels off, because
more samples cannot average out 1/f noise.

![Vres1 and DOUT against Vin](transfer_curve.png)

![Reconstruction error against Vin](reconstruction_error.png)

![Noise after CMS against M](noise_against_m.png)

![Integrator layout](integrator_layout.png)

## Area

{{area}}

## Power

{{power}}
