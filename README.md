# rioneuron

rioneuron is a charge-domain integrate-and-fire neuron for a spiking inference
accelerator on SKY130 (1.8 V devices and MIM capacitors). Once per 5 MHz cycle
each of eight synapses adds a signed 4-bit weighted charge packet to a
switched-capacitor integrator, whose output is the membrane. One weight unit
moves the membrane by 1 LSB (4 mV). A StrongARM comparator compares the
membrane with the threshold at the start of every cycle, and a fire resets the
integrator in the following phase. At start-up a controller in SystemVerilog
holds the integrator in reset and binary-searches a 6-bit capacitor trim DAC,
which cancels the offsets of the amplifier and the comparator together. The
integrator amplifier is a two-stage OTA with Ahuja's cascode compensation
(B. K. Ahuja, "An Improved Frequency Compensation Technique for CMOS
Operational Amplifiers", IEEE Journal of Solid-State Circuits, 1983).

```
                                        Cf = 150 Cu
                               +------------||------------+
 spike, w, s                   |                          |
     |        X       phi2e    |    Caz        +-------+  |
 [synapse array]--+----/ /-----S----||-----N---|-  OTA |--+------ vmem --> (+) StrongARM --> NOR SR --> spike_latch
  8 x (1,2,4,8) Cu|            |           |   |(Ahuja)|  |                (-)    ^ strobe
  phase-1 latches / phi1e  [trim DAC]      |  -|+      |  |                 ^
                  |        6 bit + half    | | +-------+  |        [ref mux: vth, or vreset in cal]
               vreset      step            | vreset       |
                               |           +------/ /-----+   (N to vmem in reset, dummy on N)
                               +--/ /-- vreset                (S to vreset in reset)

 ibias --> [bias mirrors] --> OTA        clk --> [phasegen] --> phi1 phi1e phi2 phi2e phi1r strobe
 reset = phi1r & (spike_latch | rst_req)    [neuron_ctrl.sv via d_cosim]: trim[5:0] cal rst_req mask fire ready
```

## Results

The table is the spec table of one whole sign-off run on this revision
(`signoff run signoff/rioneuron.toml`, the run that `make test` makes, on 8
cores, about 17 minutes), copied from build/signoff/rioneuron/spec/table.md.
Every figure is from the schematic with estimated wire loads. Nothing is
extracted yet and there is no model, so the rows that need them are not
measured. "Worst" is the worst figure over the corners tt, ss_cold (1.71 V,
0 C) and ff_hot (1.89 V, 85 C), and over 20 mismatch samples a corner where
the row has them. The run ends in SIGNOFF OPEN, because everything that
fails is listed in signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Status |
| --- | --- | --- | --- | --- | --- |
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum, typical corner | at most 0 | 0 |  | tt | met on the schematic |
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum | at most 0 | 0 |  | tt | met on the schematic |
| Phase margin, integrate phase | at least 55 | 86.647 | deg | ff_hot | met on the schematic |
| Phase margin, hold phase (the loop while the comparator decides) | at least 55 | 84.664 | deg | ff_hot | met on the schematic |
| Phase margin, unity-feedback reset phase | at least 55 | 62.782 | deg | ff_hot | met on the schematic |
| OTA DC gain | at least 60 | 63.03 | dB | ff_hot | met on the schematic |
| Settling to 0.1% (0.48 mV) of a 480 mV membrane step | at most 80 | 59.621 | ns | ss_cold | met on the schematic |
| Settling to 0.1% of a 480 mV step, for a 10 MHz clock | at most 40 | 59.621 | ns | ss_cold | missed on the schematic (stretch) |
| Firing threshold error after the start-up trim, 20 mismatch samples | at least -1, at most 1 | -0.5625 | LSB | ss_cold sample 1 | met on the schematic |
| Firing threshold error after the start-up trim, within half an LSB | at least -0.5, at most 0.5 | -0.5625 | LSB | ss_cold sample 1 | missed on the schematic (stretch) |
| Threshold offset before trim, standard deviation of 20 mismatch samples (reported) | no limit | 6.4978 | mV | ss_cold, sigma of 20 samples | measured on the schematic (stretch) |
| Membrane after 16 mixed-sign cycles netting +7 LSB each, against the ideal sum | at least -2, at most 2 | -0.6558 | LSB | ff_hot | met on the schematic |
| Supply power at 5 MHz | at most 1.3 | 0.59741 | mW | tt | met on the schematic |
| Membrane noise per cycle, rms (estimate from .noise) | no limit | 216.77 | uV | tt | measured on the schematic (stretch) |
| Membrane noise after 16 cycles, rms (estimate from .noise) | no limit | 4059.6 | uV | tt | measured on the schematic (stretch) |
| Model membrane against the transistors at every compare instant of the 100-cycle pattern | at most 2 |  | LSB |  | not measured |
| Errors of the self-checking logic bench | at most 0 |  |  |  | not measured |
| Logic outputs unknown after reset, Icarus | at most 0 |  |  |  | not measured |
| Logic setup slack, worst of slow and fast corners, 5% derate | at least 0 |  | ns |  | not measured |
| Logic hold slack, worst of slow and fast corners, 5% derate | at least 0 |  | ns |  | not measured |
| Violations in the routed logic | at most 0 |  |  |  | not measured |
| Comparator decision time for 1 mV past its trip point, before phi1r may start the reset | at most 5 | 3.961 | ns | ss_cold | met on the schematic |
| Latch outputs that change or are both high while the StrongARM resets | at most 0 | 0 |  | tt | met on the schematic |
| Trip point at a 0.6 V reference minus that at 0.86 V; the trim is found at the first and used at the second | at least -1, at most 1 | -0.76172 | mV | ss_cold | met on the schematic |
| Non-overlap of phase 2 and phase 1 at the rising clk edge | at least 0.3 | 1.6103 | ns | ff_hot | met on the schematic |
| Non-overlap of phase 1 and phase 2 at the falling clk edge | at least 0.3 | 0.5512 | ns | ff_hot | met on the schematic |
| Strobe after X has left S, so its kickback is not carried onto Cf | at least 1 | 1.7225 | ns | ff_hot | met on the schematic |
| X leaves vreset before the bottom plates move at the end of phase 1 | at least 0.1 | 0.3515 | ns | ff_hot | met on the schematic |
| X leaves S before the bottom plates move at the end of phase 2 | at least 0.1 | 0.3846 | ns | ff_hot | met on the schematic |
| phi1r after the strobe, so the reset gate sees the comparator's decision | at least 4 | 4.7908 | ns | ff_hot | met on the schematic |
| End of strobe after phi1r, so the comparator's reset kick comes after the integrator's reset switches have opened and is not stored on Caz | at least 1.5 | 2.7601 | ns | ff_hot | met on the schematic |

Other figures of the same run, printed by the benches:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pattern | smallest distance of a compare from threshold (LSB) | 2.88 | 2.83 | 2.42 |
| pattern | largest membrane error against the ideal sum (LSB) | 1.07 | 0.39 | 1.21 |
| accumulate | membrane drift over 16 idle cycles after a fire (LSB) | +0.17 | +0.29 | +0.09 |
| loop | gain margin, reset phase (dB) | 23.4 | 25.1 | 21.2 |
| settle | slew rate (V/us) | 81.7 | 45.3 | 109.7 |
| trim | cycles to a threshold figure, 20 samples a corner | not run | 22 to 25 | 22 to 25 |

Note that the transient benches are noiseless. The noise estimate after 16
cycles (4.06 mV at tt) is well over the 1.2 mV that the design was planned
for, because the noise sampled on Caz at each reset is carried onto the
membrane in every cycle. Over the pattern's 95-cycle fire-free run the same
mechanism would give about 6 LSB rms, so the pattern's fires are not yet
safe against noise on silicon. doc/design_notes.rst gives the cause and the
next steps.

![Membrane during the 100-cycle pattern at tt](doc/membrane_tt.png)

The plot is the membrane of the same run at tt against the ideal weighted sum,
with the fires as red lines. The neuron has 521 transistors. The pattern bench simulates 117 clock cycles
in about 10 minutes at tt, 5.0 s a cycle.

## Use

The tools come from the chip image: ngspice 45 with d_cosim, Verilator, Yosys,
Icarus, OpenROAD, Magic, Netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed
on the machine, which runs every bench at every corner and holds each figure
to the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending with its reason.

Python packages are in requirements.txt (numpy, scipy, matplotlib, pytest).
Both commands below install them with pip the first time they run, and
build/requirements.stamp records the install, so nothing is needed before them.

The main job runs the 100-cycle input pattern on the whole neuron at the
typical corner, prints its fires against the ideal neuron, and writes the
membrane plot to doc/membrane_tt.png:

    make pattern

The tests build everything from source (the controller for d_cosim and the
layout of ota_core), run the unit tests and then the whole sign-off of both
configurations, signoff/ota_core.toml (the drawn amplifier alone) and
signoff/rioneuron.toml (the neuron); this is what CI runs:

    make test

`make layout` draws ota_core into build/layout/ with Magic, and `make
layout-png` renders doc/ota_core_layout.png. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, outside
CI, and writes the table in doc/crossings.rst (about 18 minutes on two cores).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the neuron top |
| benches/ | ngspice decks, one a bench, and the whole-neuron fixture |
| rtl/ | the controller and its d_cosim wrapper |
| layout/ | the Magic script that draws ota_core, and its picture script |
| crossings/ | the configuration of the crossing corners, run outside CI |
| rioneuron/ | measurement code, pattern generator, trim bench |
| tests/ | unit tests; tests/cases/ holds the generated patterns, tests/faults/ the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
