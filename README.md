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
commit 4f2d6f6 with an empty HOME. The whole CI run took 25.9 minutes on 8
cores, of which 25.6 minutes are the neuron's sign-off (its spec and its
faults), and both configurations end in SIGNOFF PASS. "Worst" is the worst
figure over the corners tt, ss_cold (1.71 V, 0 C) and ff_hot (1.89 V, 85 C),
and over 20 mismatch samples a corner where the row has them. Commit 6db9b84,
which changes only documents and the spike-train script after 4f2d6f6,
passed the same CI run in 28.7 minutes with an identical table.

ota_core (bias and amplifier) is drawn, so every bench simulates its
extracted layout. The loop, ota_dc, settle and noise benches hold ota_core
alone and their status reads "met". The whole-neuron benches, the model and
packets benches and the comparator and phase benches also hold the other
blocks, which are schematics with estimated wire loads, and their status reads
"met on the schematic". The model row compares the real-number model with
that transistor netlist. The logic rows come from Icarus (the controller and
the model) and from the controller's routed layout. The noise figures are
estimates from .noise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin, integrate phase | at least 55 | 90.009 | deg | ff_hot | 90.009 | 91.19 | met |
| Phase margin, hold phase (the loop while the comparator decides) | at least 55 | 89.439 | deg | tt | 89.439 | 89.685 | met |
| Phase margin, unity-feedback reset phase | at least 55 | 65.191 | deg | ff_hot | 65.191 | 67.645 | met |
| OTA DC gain | at least 60 | 64.085 | dB | ff_hot | 64.085 | 70.25 | met |
| Settling to 0.1% (0.48 mV) of a 480 mV membrane step | at most 80 | 66.103 | ns | ff_hot | 64.444 | 66.103 | met |
| Settling to 0.1% of a 480 mV step, for a 10 MHz clock | at most 40 | 66.103 | ns | ff_hot | 64.444 | 66.103 | missed (stretch) |
| Firing threshold error after the start-up trim, 20 mismatch samples | at least -1, at most 1 | -0.5625 | LSB | ss_cold sample 1 | -0.5625 | 0.1875 | met on the schematic |
| Firing threshold error after the start-up trim, within half an LSB | at least -0.5, at most 0.5 | -0.5625 | LSB | ss_cold sample 1 | -0.5625 | 0.1875 | missed on the schematic (stretch) |
| Threshold offset before trim, standard deviation of 20 mismatch samples (reported) | no limit | 5.4008 | mV | ss_cold, sigma of 20 samples | 5.4008 | 6.5623 | measured on the schematic (stretch) |
| Membrane after 16 mixed-sign cycles netting +7 LSB each, against the ideal sum | at least -2, at most 2 | -0.375 | LSB | ff_hot | -0.375 | -0.1226 | met on the schematic |
| Supply power at 5 MHz | at most 1.3 | 0.97129 | mW | tt | 0.97129 | 0.97129 | met on the schematic |
| Membrane noise per cycle, rms (estimate from .noise) | no limit | 98.347 | uV | tt | 93.599 | 110.95 | measured (stretch) |
| Membrane noise after 16 cycles, rms (estimate from .noise) | no limit | 994.99 | uV | tt | 821.01 | 1260 | measured (stretch) |
| Model membrane against the transistors at every compare instant of the 100-cycle pattern | at most 2 | 0.30818 | LSB | ff_hot | 0.16523 | 0.30818 | met on the schematic |
| Errors of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic setup slack, worst of slow and fast corners, 5% derate | at least 0 | 4.5652 | ns | tt | 4.5652 | 4.5652 | met |
| Logic hold slack, worst of slow and fast corners, 5% derate | at least 0 | 0.204 | ns | tt | 0.204 | 0.204 | met |
| Violations in the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Amplifier noise frozen on Caz when the reset opens, rms (estimate from .noise) | at most 100 | 92.133 | uV | ff_hot | 57.084 | 92.133 | met |
| Membrane noise after 16 cycles with the reset sample added linearly, rms (estimate from .noise) | at most 1400 | 1260 | uV | ff_hot | 821.01 | 1260 | met |
| Membrane noise after the 95-cycle fire-free run of the 100-cycle pattern, rms (estimate from .noise, reported) | no limit | 5510.4 | uV | tt | 4433.3 | 7085.1 | measured (stretch) |
| Worst packet of one weight bit in either sign against its 1, 2, 4 or 8 LSB | at most 0.25 | 0.011882 | LSB | ff_hot | 0.0043017 | 0.011882 | met on the schematic |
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
of the extracted core is 64.1 dB at worst (ff_hot, 70.3 dB at ss_cold), and
the layout fault (Cc drawn upside down) is caught by lvs. The cell measures
125.2 x 270.3 um with 1586 fF of extracted wiring capacitance. All four
planted faults are caught in the same run: Miller compensation in place of
Ahuja's (pm_reset), a unit missing from every synapse's bit-2 capacitor
(packet_bit_error), a trial judged one cycle early in the controller
(logic_bench), and Cc drawn upside down (lvs).

Two stretch rows are missed and listed in signoff/pending, which the CI run
printed as follows:

    settling_10mhz                     stretch row: settling 66.1 ns at ff_hot (64.4 tt, 66.0 ss_cold) on the extracted ota_core against 40 ns; needs about twice the integrate-phase bandwidth; no attempt yet
    threshold_error_half               stretch row: -0.5625 LSB at ss_cold sample 1 against 0.5 LSB (39 of 40 samples within); the row at 1 LSB is met; no attempt yet

Other figures of the same run, printed by the benches:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pattern | smallest distance of a compare from threshold (LSB) | 3.10 | 2.89 | 2.97 |
| pattern | largest membrane error against the ideal sum (LSB) | 0.69 | 0.18 | 1.26 |
| accumulate | membrane drift over 16 idle cycles after a fire (LSB) | +0.07 | +0.16 | -0.02 |
| loop | integrate-phase unity-gain frequency (MHz) | 18.8 | 18.4 | 17.9 |
| settle | slew rate (V/us) | 55.1 | 31.9 | 68.5 |
| ota_dc | input for 0.85 V out, systematic offset from 0.6 V (mV) | -8.9 | -6.6 | -13.0 |
| noise | reset sample on Caz, estimate (uV rms) | 71.4 | 57.1 | 92.1 |
| noise | after the 95-cycle fire-free run, estimate (mV rms) | 5.51 | 4.43 | 7.09 |
| trim | cycles to a threshold figure, 20 samples a corner | not run | 21 | 21 |
| model | trim code of the model's search, and of the transistors' | 36, 36 | 35, 35 | 38, 38 |
| model | fires that differ between model and transistors | 0 | 0 | 0 |
| model | leak a cycle, of the membrane above vreset (ppm) | 241 | 190 | 344 |
| model | drift a cycle at the reset level (LSB) | +0.003 | +0.005 | -0.000 |
| model | reset level after a reset at code 32, from vreset (mV) | -7.49 | -5.34 | -11.41 |
| model | trim step (mV a code) | 2.016 | 2.085 | 1.944 |
| model | comparator trip above the reference (mV) | 0.76 | 0.40 | 0.84 |
| packets | worst one-bit packet error (LSB) | 0.007 | 0.004 | 0.012 |

The flow bench (ORFS on sky130hd, routed layout) gives 4.57 ns of setup slack
and 0.20 ns of hold slack at the slow and fast Liberty corners with a 5%
derate, no router violation, 78 cells (18 flip-flops) on 2763 um2, and
6.35 uW for the controller at 5 MHz with spike_latch toggling in one cycle of
ten. The analog power at tt is 0.971 mW. The logic bench made 28,745 checks
over 137 searches with no error, and the reset test found no unknown output.

The transient benches are noiseless. With the reset sample added linearly
(0.8 of it a cycle) and the per-cycle noise in quadrature, the 3-sigma
membrane noise stays within the pattern's 3 LSB margin (12 mV) for 68 cycles
after a fire at tt, 85 at ss_cold and 53 at ff_hot (estimate from the noise
figures above). The pattern's 95-cycle fire-free run is longer than that, so
its last compares are not safe against noise on silicon at 3 sigma.
doc/spiketrains.rst gives a million cycles a corner on the model with that
noise (`make spiketrains` on the same run): no fire-free run of up to 80
cycles fired otherwise than the ideal neuron at any corner, runs of 81 to 100
cycles did so in 0.3 to 0.9 percent of cases, and runs of 181 to 200 cycles in
about 10 percent.

doc/datasheet.rst is the datasheet, whose results and plots `make datasheet`
writes from a sign-off run. doc/design_notes.rst gives the design failures
and their fixes, and doc/crossings.rst the block benches at the crossings of
the specification's ranges (every row met, outside CI).

![Membrane during the 100-cycle pattern at tt](doc/membrane_tt.png)

The plot is the membrane of the same run at tt against the ideal weighted sum,
with the fires as red lines. The neuron has 529 transistors in its schematic
(four of them are MOS filter capacitors in ota_core), and 701 with the
extracted ota_core, whose fingers are separate devices. The pattern bench
simulates 117 clock cycles in about 10 minutes at tt while the rest of the
sign-off shares the cores.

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
layouts of ota_core and charge_core), run the unit tests and then the whole
sign-off of three configurations at once, signoff/ota_core.toml (the drawn
amplifier alone), signoff/charge_core.toml (the drawn charge core alone, with
its packets and parasitic figures) and signoff/rioneuron.toml (the neuron),
each to its own log in build/test/, which is printed when all end. This is what CI runs, in 26 to 29 minutes on
8 cores:

    make test

`make logic` runs the controller's self-checking bench and its reset test in
Icarus and prints their figures (logs in build/logic/).

`make layout` draws ota_core and charge_core into build/layout/ with Magic and
writes ota_core's extraction with its parallel fingers merged into
build/merged/, which the neuron's benches simulate (doc/design_notes.rst,
section Benches, gives its agreement with Magic's flat netlist). `make
layout-png` renders doc/ota_core_layout.png and doc/charge_core_layout.png.
`make parasitics` runs the charge core's parasitics bench at the three corners
and writes the table in doc/parasitics.rst. `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges, outside
CI, and writes the table in doc/crossings.rst (about 18 minutes on two cores).

`make headroom` prints the saturation margins of the Ahuja cascode and its
sink on the amplifier's schematic at the three corners (headroom/headroom.toml,
outside CI). `make datasheet` writes the datasheet's plots and results tables
from a sign-off run, and `make spiketrains` runs a million cycles a corner on
the model with the parameters and noise figures of such a run and writes the
table in doc/spiketrains.rst (both take SIGNOFF_RUN, by default the run that
`make test` leaves, and COMMIT).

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
| benches/ | ngspice decks, one a bench, the fixtures of the whole neuron and of its analog part, and the Icarus testbenches of the controller and the model |
| rtl/ | the controller, its d_cosim wrapper and the real-number model of the analog part |
| flow/ | the controller's ORFS configuration, constraints and flow script |
| layout/ | the Magic scripts that draw ota_core and charge_core, and the picture script |
| crossings/ | the configuration of the crossing corners, run outside CI |
| headroom/ | the configuration that simulates the amplifier's schematic for its saturation margins, outside CI |
| rioneuron/ | measurement code, pattern and block-simulation stimulus generators, trim, model and parasitics benches, the finger merge, runner of the Icarus benches, spike trains, datasheet scripts |
| tests/ | unit tests; tests/cases/ holds the generated patterns, tests/faults/ the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings, long spike trains and plots |
