# Crossed corners

The four locked corners pair slow devices with low supplies and fast devices with high ones. The
specification's ranges also allow the crossings below, which you can run with `make crossed`. Each
block's shortest bench was run once at each of them with `signoff sim corners/crossed.toml`, which
adds these corners to the stage's own configuration. They are not part of CI. The `loop`, `noise` and `stage` figures below come from such runs on the redrawn core (190 fF capacitor units, the resized OTA with its 0.85 pF output capacitor and the 15 kOhm output resistor). The `startup` and `comparator` figures come from the runs before it, because neither bench holds the integrator and neither cell changed.

| corner | process | analog and logic supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 3.63 V, 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 2.97 V, 1.08 V | 85 C | bcs |
| ff_cold | ff | 3.63 V, 1.32 V | -20 C | bcs |
| ss_hot_bcs | ss | 2.97 V, 1.08 V | 85 C | bcs, crossed against the devices |
| ff_hot_wcs | ff | 3.63 V, 1.32 V | 85 C | wcs, crossed against the devices |

## Results

The `loop`, `noise` and `stage` benches ran the extracted integrator. The `comparator` and `startup`
benches hold no integrator, so they ran schematics. The noise row is read at 85 C at every corner.

| bench and figure | limit | ss_cold_high | ff_hot_low | ff_cold | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| `loop`, phase margin | 60 deg | 71.7 | 66.1 | 67.1 | 64.1 | 73.0 |
| `noise`, CDS noise at 85 C | 160 uV | 85.0 | 91.2 | 90.9 | 91.8 | 84.5 |
| `stage`, CDS gain error | 5 % | 0.68 | 0.98 | 0.43 | 1.28 | 1.12 |
| `stage`, least non-overlap gap | 1 ns | 2.95 | 3.18 | 2.88 | 3.18 | 3.06 |
| `stage`, xfer ahead of fb | 1 ns | 5.03 | 5.03 | 5.02 | 5.04 | 5.02 |
| `stage`, next stage's lag at mid-xfer | 0.1 mV | 0.025 | 0.005 | 0.004 | 0.008 | 0.025 |
| `stage`, switch gate skew | 0.5 ns | 0.19 | 0.24 | 0.17 | 0.27 | 0.21 |
| `startup`, start-up time | 1 us | 0.26 | 0.28 | 0.22 | 0.29 | 0.31 |
| `comparator`, lowest preamplifier output | 0.25 V | 0.36 | 0.36 | 0.38 | 0.39 | 0.36 |
| `comparator`, highest output through power-up | 1.1 V | 0.96 | 0.80 | 0.89 | 0.95 | 0.78 |
| `comparator`, tail current error at the first strobe | 2 % | 0.07 | 0.01 | 0.10 | 0.03 | 0.14 |

Every figure holds at the crossings. The comparator's output peak during a power-up missed 1.1 V at
three of them (up to 1.43 V at ss_cold_high) until its preamplifier was held off through the tail
loop's settling, as the design failure notes describe ("Comparator held through power-up"). No
crossed case needed a row of its own.
