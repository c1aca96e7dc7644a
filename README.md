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

The first table is the spec table of one whole sign-off run, copied from
build/signoff/rioneuron/spec/table.md of `bash .ci/run` on a clean clone of
commit 7e04941 (8 cores, 23.5 minutes for the whole CI run, of which 21
minutes are the neuron's sign-off). The same run on commit 76e1b3b, which
differs only in comments, documents, the pending list and the context lines
of a fault patch, gave the same table. The run
ends in SIGNOFF OPEN, because everything that fails is listed in
signoff/pending with its reason. "Worst" is the worst figure over the
corners tt, ss_cold (1.71 V, 0 C) and ff_hot (1.89 V, 85 C), and over 20
mismatch samples a corner where the row has them.

ota_core (bias and amplifier) is drawn, so every bench simulates its
extracted layout. The loop, ota_dc, settle and noise benches hold ota_core
alone and their status reads "met". The whole-neuron benches and the
comparator and phase benches also hold the other blocks, which are
schematics with estimated wire loads, and their status reads "met on the
schematic". The noise figures are estimates from .noise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin, integrate phase | at least 55 | 90.009 | deg | ff_hot | 90.009 | 91.19 | met |
| Phase margin, hold phase (the loop while the comparator decides) | at least 55 | 89.439 | deg | tt | 89.439 | 89.685 | met |
| Phase margin, unity-feedback reset phase | at least 55 | 65.191 | deg | ff_hot | 65.191 | 67.645 | met |
| OTA DC gain | at least 60 | 64.029 | dB | ff_hot | 64.029 | 70.166 | met |
| Settling to 0.1% (0.48 mV) of a 480 mV membrane step | at most 80 | 66.103 | ns | ff_hot | 64.444 | 66.103 | met |
| Settling to 0.1% of a 480 mV step, for a 10 MHz clock | at most 40 | 66.103 | ns | ff_hot | 64.444 | 66.103 | missed (stretch) |
| Firing threshold error after the start-up trim, 20 mismatch samples | at least -1, at most 1 | -0.4375 | LSB | ss_cold sample 5 | -0.4375 | 0.1875 | met on the schematic |
| Firing threshold error after the start-up trim, within half an LSB | at least -0.5, at most 0.5 | -0.4375 | LSB | ss_cold sample 5 | -0.4375 | 0.1875 | met on the schematic (stretch) |
| Threshold offset before trim, standard deviation of 20 mismatch samples (reported) | no limit | 5.2676 | mV | ss_cold, sigma of 20 samples | 5.2676 | 6.5623 | measured on the schematic (stretch) |
| Membrane after 16 mixed-sign cycles netting +7 LSB each, against the ideal sum | at least -2, at most 2 | -0.3758 | LSB | ff_hot | -0.3758 | -0.1231 | met on the schematic |
| Supply power at 5 MHz | at most 1.3 | 0.97129 | mW | tt | 0.97129 | 0.97129 | met on the schematic |
| Membrane noise per cycle, rms (estimate from .noise) | no limit | 98.347 | uV | tt | 93.599 | 110.95 | measured (stretch) |
| Membrane noise after 16 cycles, rms (estimate from .noise) | no limit | 994.99 | uV | tt | 821.01 | 1260 | measured (stretch) |
| Model membrane against the transistors at every compare instant of the 100-cycle pattern | at most 2 |  | LSB |  |  |  | not measured |
| Errors of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Logic outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Logic setup slack, worst of slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic hold slack, worst of slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations in the routed logic | at most 0 |  |  |  |  |  | not measured |
| Amplifier noise frozen on Caz when the reset opens, rms (estimate from .noise) | at most 100 | 92.133 | uV | ff_hot | 57.084 | 92.133 | met |
| Membrane noise after 16 cycles with the reset sample added linearly, rms (estimate from .noise) | at most 1400 | 1260 | uV | ff_hot | 821.01 | 1260 | met |
| Membrane noise after the 95-cycle fire-free run of the 100-cycle pattern, rms (estimate from .noise, reported) | no limit | 5510.4 | uV | tt | 4433.3 | 7085.1 | measured (stretch) |
| Comparator decision time for 1 mV past its trip point, before phi1r may start the reset | at most 5 | 3.961 | ns | ss_cold | 0.5684 | 3.961 | met on the schematic |
| Latch outputs that change or are both high while the StrongARM resets | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Trip point at a 0.6 V reference minus that at 0.86 V; the trim is found at the first and used at the second | at least -1, at most 1 | -0.76172 | mV | ss_cold | -0.76172 | -0.13673 | met on the schematic |
| Non-overlap of phase 2 and phase 1 at the rising clk edge | at least 0.3 | 1.6103 | ns | ff_hot | 1.6103 | 2.1246 | met on the schematic |
| Non-overlap of phase 1 and phase 2 at the falling clk edge | at least 0.3 | 0.5512 | ns | ff_hot | 0.5512 | 1.0247 | met on the schematic |
| Strobe after X has left S, so its kickback is not carried onto Cf | at least 1 | 1.7224 | ns | ff_hot | 1.7224 | 2.0769 | met on the schematic |
| X leaves vreset before the bottom plates move at the end of phase 1 | at least 0.1 | 0.3516 | ns | ff_hot | 0.3516 | 0.5044 | met on the schematic |
| X leaves S before the bottom plates move at the end of phase 2 | at least 0.1 | 0.3846 | ns | ff_hot | 0.3846 | 0.5653 | met on the schematic |
| phi1r after the strobe, so the reset gate sees the comparator's decision | at least 4 | 4.7911 | ns | ff_hot | 4.7911 | 8.0371 | met on the schematic |
| End of strobe after phi1r, so the comparator's reset kick comes after the integrator's reset switches have opened and is not stored on Caz | at least 1.5 | 2.7607 | ns | ff_hot | 2.7607 | 5.0485 | met on the schematic |
| phi1r after the comparator's decision on 1 mV, both timed on the phase generator's strobe in one run | at least 1 | 4.1685 | ns | ff_hot | 4.1685 | 4.6977 | met on the schematic |

The drawn amplifier's own configuration, `signoff run signoff/ota_core.toml`
in the same CI run, ends in SIGNOFF PASS: drc, lvs and pex pass, the DC gain
of the extracted core is 64.0 dB at worst (ff_hot, 70.2 dB at ss_cold), and
the layout fault (Cc drawn upside down) is caught by lvs. The cell measures
125.2 x 270.3 um with 1586 fF of extracted wiring capacitance.

Other figures of the same run, printed by the benches:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pattern | smallest distance of a compare from threshold (LSB) | 3.10 | 2.89 | 2.97 |
| pattern | largest membrane error against the ideal sum (LSB) | 0.69 | 0.17 | 1.27 |
| accumulate | membrane drift over 16 idle cycles after a fire (LSB) | +0.07 | +0.16 | -0.02 |
| loop | integrate-phase unity-gain frequency (MHz) | 18.8 | 18.4 | 17.9 |
| settle | slew rate (V/us) | 55.1 | 31.9 | 68.5 |
| ota_dc | input for 0.85 V out, systematic offset from 0.6 V (mV) | -8.9 | -6.6 | -13.0 |
| noise | reset sample on Caz, estimate (uV rms) | 71.4 | 57.1 | 92.1 |
| noise | after the 95-cycle fire-free run, estimate (mV rms) | 5.51 | 4.43 | 7.09 |
| trim | cycles to a threshold figure, 20 samples a corner | not run | 22 to 25 | 22 to 25 |

The transient benches are noiseless. With the reset sample added linearly
(0.8 of it a cycle) and the per-cycle noise in quadrature, the 3-sigma
membrane noise stays within the pattern's 3 LSB margin (12 mV) for about 69
cycles after a fire at tt and 53 at ff_hot (estimate from the noise figures
above). The pattern's 95-cycle fire-free run is longer than that, so its
last compares are not safe against noise on silicon at 3 sigma.
doc/design_notes.rst gives the design of the quieter amplifier and
doc/crossings.rst the block benches at the crossings of the specification's
ranges (every row met, outside CI).
doc/datasheet.rst is the datasheet, whose results and plots `make datasheet` writes from a sign-off run.

![Membrane during the 100-cycle pattern at tt](doc/membrane_tt.png)

The plot is the membrane of the same run at tt against the ideal weighted sum,
with the fires as red lines. The neuron has 529 transistors in its schematic
(four of them are MOS filter capacitors in ota_core), and 701 with the
extracted ota_core, whose fingers are separate devices. The pattern bench
simulates 117 clock cycles in about 11 minutes at tt, 5.8 s a cycle.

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

`make logic` runs the controller's self-checking bench and its reset test in
Icarus and prints their figures (logs in build/logic/).

`make layout` draws ota_core into build/layout/ with Magic, and `make
layout-png` renders doc/ota_core_layout.png. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, outside
CI, and writes the table in doc/crossings.rst (about 18 minutes on two cores).

`make flow` takes the controller through the stock OpenROAD flow (ORFS) on
sky130hd, from rtl/neuron_ctrl.sv to a routed layout in build/flow/, and prints
the worst setup and hold slack over the slow and fast corners with a 5% derate,
the detailed router's violations and the controller's power at 5 MHz. It takes
about a minute on two threads, and the sign-off runs the same script as its
flow bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the neuron top |
| benches/ | ngspice decks, one a bench, the whole-neuron fixture, and the Icarus testbenches of the controller and the model |
| rtl/ | the controller and its d_cosim wrapper |
| flow/ | the controller's ORFS configuration, constraints and flow script |
| layout/ | the Magic script that draws ota_core, and its picture script |
| crossings/ | the configuration of the crossing corners, run outside CI |
| rioneuron/ | measurement code, pattern generator, trim bench, runner of the Icarus benches |
| tests/ | unit tests; tests/cases/ holds the generated patterns, tests/faults/ the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
