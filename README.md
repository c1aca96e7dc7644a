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
commit ec42a72 with an empty HOME. The whole CI run took 86 minutes on 8
cores, nearly all of it the neuron's sign-off (its spec and its faults), with
nothing else on the machine. Its benches ran for 597 minutes in all (trim
238, pattern 88, model 88, pattern_hold 65, accumulate 41, reset_memory 24,
power 19, the rest 34). A whole-neuron deck takes about 17 minutes alone on
this machine and 22 to 30 minutes with eight at once. All three
configurations end in SIGNOFF PASS. "Worst" is the worst figure over the
corners tt, ss_cold (1.71 V, 0 C) and ff_hot (1.89 V, 85 C), and over 20
mismatch samples a corner where the row has them.

ota_core (bias and amplifier) and charge_core (the eight synapses, the
integrator's capacitors and switches and the trim DAC) are drawn, so every
bench simulates their extracted layouts. The neuron's benches take ota_core's
extraction with its parallel fingers merged (make layout, doc/design_notes.rst,
section Benches). The loop, ota_dc, settle and noise benches hold the two
drawn cells alone and their status reads "met". The whole-neuron benches and
the comparator and phase benches also hold the comparator and the phase
generator, which are still schematics with estimated wire loads, and their
status reads "met on the schematic". The model row compares the real-number
model with that transistor netlist. The logic rows come from Icarus (the
controller and the model at its built-in defaults) and from the controller's
routed layout. The noise figures are estimates from .noise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model membrane against the transistors at every compare instant of the 100-cycle pattern | at most 2 | 1.1687 | LSB | ff_hot | 0.22015 | 1.1687 | met on the schematic |
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Membrane after 16 mixed-sign cycles netting +7 LSB each, against the ideal sum | at least -2, at most 2 | -0.06394 | LSB | tt | -0.06394 | 0.00305 | met on the schematic |
| Supply power at 5 MHz | at most 1.3 | 0.98734 | mW | tt | 0.98734 | 0.98734 | met on the schematic |
| Firing threshold error after the start-up trim, 20 mismatch samples | at least -1, at most 1 | -0.5625 | LSB | ff_hot sample 5 | -0.5625 | 0.3125 | met on the schematic |
| Firing threshold error after the start-up trim, within half an LSB | at least -0.5, at most 0.5 | -0.5625 | LSB | ff_hot sample 5 | -0.5625 | 0.3125 | missed on the schematic (stretch) |
| Threshold offset before trim, standard deviation of 20 mismatch samples (reported) | no limit | 5.9285 | mV | ss_cold, sigma of 20 samples | 5.9285 | 7.5366 | measured on the schematic (stretch) |
| Membrane noise per cycle, rms (estimate from .noise) | no limit | 112.99 | uV | tt | 108.63 | 127.61 | measured (stretch) |
| Membrane noise after 16 cycles, rms (estimate from .noise) | no limit | 1077.4 | uV | tt | 884.88 | 1393 | measured (stretch) |
| Phase margin, integrate phase | at least 55 | 89.699 | deg | ff_hot | 89.699 | 91.109 | met |
| Phase margin, hold phase (the loop while the comparator decides) | at least 55 | 88.978 | deg | ff_hot | 88.978 | 89.516 | met |
| Phase margin, unity-feedback reset phase | at least 55 | 63.87 | deg | ff_hot | 63.87 | 66.8 | met |
| OTA DC gain | at least 60 | 84.5 | dB | ff_hot | 84.5 | 90.157 | met |
| Settling to 0.1% (0.48 mV) of a 480 mV membrane step | at most 80 | 73.112 | ns | ss_cold | 70.148 | 73.112 | met |
| Settling to 0.1% of a 480 mV step, for a 10 MHz clock | at most 40 |  | ns |  |  |  | not measured (stretch) |
| Errors of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic setup slack, worst of slow and fast corners, 5% derate | at least 0 | 4.4834 | ns | tt | 4.4834 | 4.4834 | met |
| Logic hold slack, worst of slow and fast corners, 5% derate | at least 0 | 0.2326 | ns | tt | 0.2326 | 0.2326 | met |
| Violations in the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cycles of a 100-cycle pattern held 3 LSB below threshold for 93 cycles and then stepped 3 LSB above it that fire otherwise than the ideal weighted sum | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Trim code of the model's search minus that of the transistors | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the 100-cycle pattern in which the model and the transistors fire differently | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Membrane drift per idle cycle at the reset level, over 16 idle cycles after a fire | at least -0.015, at most 0.015 | 0.01143 | LSB | ss_cold | 0.004239 | 0.01143 | met on the schematic |
| Largest difference of the reset levels of two parts with different histories over the ten resets that follow | at most 0.1 | 0.01305 | LSB | ss_cold | 0.0067 | 0.01305 | met on the schematic |
| Amplifier noise frozen on Caz when the reset opens, rms (estimate from .noise) | at most 100 | 89.868 | uV | ff_hot | 55.246 | 89.868 | met |
| Membrane noise after 16 cycles with the reset sample added linearly, rms (estimate from .noise) | at most 1400 | 1393 | uV | ff_hot | 884.88 | 1393 | met |
| Amplifier noise frozen on Caz, as offset storage leaves it after 95 cycles, rms (estimate from .noise, reported) | no limit | 69.637 | uV | tt | 55.461 | 90.125 | measured (stretch) |
| Carry of X onto Cf (C_X/Cf) with the wiring and switches on X, from an AC run (reported) | no limit | 0.8808 |  | tt | 0.87206 | 0.90141 | measured (stretch) |
| Membrane noise after the 95-cycle fire-free run of the 100-cycle pattern, rms (estimate from .noise, reported) | no limit | 5930.2 | uV | tt | 4715.1 | 7817.4 | measured (stretch) |
| Supply power at 5 MHz at every corner (reported) | no limit | 0.98734 | mW | tt | 0.90747 | 1.0782 | measured on the schematic (stretch) |
| Current out of the vreset source at 5 MHz over ten cycles of the input pattern (reported) | no limit | 5.0035 | uA | tt | 4.5973 | 5.4319 | measured on the schematic (stretch) |
| Current out of the vth source at 5 MHz over ten cycles of the input pattern (reported) | no limit | -0.00011728 | uA | tt | -0.00012192 | 0.0027453 | measured on the schematic (stretch) |
| Worst packet of one weight bit in either sign against its 1, 2, 4 or 8 LSB | at most 0.25 | 0.013277 | LSB | ss_cold | 0.0063705 | 0.013277 | met on the schematic |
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
in the same CI run, ends in SIGNOFF PASS: drc, lvs and pex pass on Magic's
flat extraction, the DC gain of the extracted core is 84.5 dB at worst
(ff_hot, 88.9 dB at tt and 90.8 dB at ss_cold), and the layout fault (one Cc
plate drawn upside down) is caught by lvs. The drawn charge core's
configuration, `signoff run signoff/charge_core.toml`, ends in SIGNOFF PASS as
well: drc, lvs and pex pass, and its own rows read as follows on its extracted
layout (doc/parasitics.rst gives the parasitic figures in full).

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst one-bit packet into S held by the bench, against 1, 2, 4 or 8 units of Cf/150 | at most 0.05 | 0.0026 | 0.0026 | 0.0053 | LSB |
| Net coupling of phi2 less phi1 onto X | at most 0.02 | 0 | 0 | 0 | fF |
| Largest data-line coupling onto X, S and N (the reset port each time) | at most 0.1 | 0.037, 0.027, 0.040 | same | same | fF |
| Wiring on X against the synapse units | at most 10 | 6.71 | 5.52 | 8.25 | % |
| Cf against the mean synapse unit | 150 within 0.1% | 150.015 | 150.012 | 150.018 | units |
| Coupling from N to vmem, which leaks the membrane through Caz | at most 0.05 | 0.0019 | 0.0019 | 0.0019 | fF |
| S to ground, Caz's bottom plates included (reported) | none | 271 | 271 | 271 | fF |

All four planted faults are caught in the same run: Miller compensation in
place of Ahuja's (pm_reset), a unit missing from every synapse's bit-2
capacitor in the schematic and in the drawn array (packet_bit_error), a
trial judged one cycle early in the controller (logic_bench), and one of Cc's
two plates drawn upside down (lvs).

The start-up rows threshold_error_power_up and threshold_error_return, and
the fault rst_n_released_early, came after that run. They ramp the supply from
0 V in 20 ns (the second also takes it down for 400 ns and back) and release
rst_n 1 us after it is up, the shortest wait that the datasheet gives.
`signoff sim` of their benches, with both drawn cells extracted, gives a
threshold error of -0.19 to +0.19 LSB at ss_cold and -0.56 to +0.31 LSB at
ff_hot over 20 mismatch samples at power-up, and +0.19 LSB on the nominal
part at both corners after the return; the rows hold the nominal part. Released 130 ns after the supply, the nominal part at ss_cold
searches to code 32 against 29 and fires 1.69 LSB early, which is what the
fault plants (doc/design_notes.rst, section Controller and model).

Two stretch rows are missed, and Magic's MIM extraction stands as a tool
limitation. signoff/pending, which CI prints at the end of every run, lists
them with the figures of this run:

    settling_10mhz                     stretch row: the 10 MHz mode (fast pin, second current copies in ota_core) is not built yet, so the settle bench prints no settle_fast_ns; the 5 MHz settling is 73.1 ns at ss_cold with ota_core and the charge core extracted, against this row's 40 ns
    threshold_error_half               stretch row: -0.5625 LSB at ff_hot samples 5 and 17 against 0.5 LSB (38 of 40 samples within, ss_cold -0.1875 to +0.3125); the row at 1 LSB is met; attempts in the design notes, section Figures not met yet
    mim_plate_to_plate                 tool: Magic's sky130A extraction puts metal4 over metal3 inside the MIM's top plate between the plates, as the cap1 plane comes last in its planeorder: 0.398 fF on a lone 2 um unit (model 9.245 fF at tt), 141.6 fF beside a 3.224 pF plate; the kit's MIM model already holds that capacitance, so every extracted netlist counts it twice; the parasitics bench takes the lone unit's figure off every unit

Other figures of the same run, printed by the benches:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pattern | smallest distance of a compare from threshold (LSB) | 2.39 | 2.03 | 1.36 |
| pattern | largest membrane error against the ideal sum (LSB) | 0.54 | 0.81 | 1.60 |
| pattern_hold | smallest distance of a compare from threshold (LSB) | 2.80 | 2.64 | 1.86 |
| pattern_hold | largest membrane error against the ideal sum (LSB) | 0.35 | 0.03 | 0.57 |
| accumulate | membrane drift a cycle over 16 idle cycles after a fire (LSB) | +0.0042 | +0.0114 | +0.0054 |
| reset_memory | largest difference of ten reset levels after different histories (LSB) | 0.0090 | 0.0131 | 0.0067 |
| loop | integrate-phase unity-gain frequency (MHz) | 16.8 | 16.5 | 15.9 |
| settle | slew rate (V/us) | 45.0 | 30.8 | 51.8 |
| noise | carry of X onto Cf, simulated | 0.881 | 0.872 | 0.901 |
| noise | reset sample on Caz, weighted for 16 cycles, estimate (uV rms) | 69.4 | 55.2 | 89.9 |
| noise | after the 95-cycle fire-free run, estimate (mV rms) | 5.93 | 4.72 | 7.82 |
| trim | cycles to a threshold figure, 20 samples a corner | not run | 21 | 21 |
| model | trim code of the model's search, and of the transistors' | 29, 29 | 29, 29 | 31, 31 |
| model | fires that differ between model and transistors | 0 | 0 | 0 |
| model | leak a cycle, of the membrane above vreset (ppm) | 27 | 34 | 18 |
| model | drift a cycle at the reset level (LSB) | -0.002 | +0.002 | -0.002 |
| model | reset level after a reset at code 32, from vreset (mV) | +6.38 | +7.19 | +3.49 |
| model | trim step (mV a code) | 2.057 | 2.113 | 2.004 |
| model | comparator trip above the reference (mV) | 1.14 | 0.96 | 1.75 |
| packets | worst one-bit packet error in the whole neuron (LSB) | 0.007 | 0.013 | 0.006 |
| power | supply power at 5 MHz (mW) | 0.987 | 0.907 | 1.078 |
| power | current out of vreset (uA) | 5.00 | 5.43 | 4.60 |
| power | current out of vth (uA) | -0.0001 | 0.0027 | -0.0001 |

The flow bench (ORFS on sky130hd, routed layout) gives 4.48 ns of setup slack
and 0.23 ns of hold slack at the slow and fast Liberty corners with a 5%
derate, no router violation, 90 cells (19 flip-flops) on a die of 2984 um2,
and 6.69 uW for the controller at 5 MHz with spike_latch toggling in one
cycle of ten. The logic bench made 39,497 checks over 157 scenes and 164
searches with no miss, and the reset test found no unknown output in 81
looks.

The membrane leaks 18 to 34 ppm a cycle toward the reset level (model bench),
because XM2's drain is cascoded and N is shielded from vmem, so a run held
3 LSB below threshold for 93 cycles still fires at the step 3 LSB above it at
every corner (pattern_hold). At
ff_hot a slower effect remains: junction leakage of about 18 fA from N makes
the membrane gain about 2.4e-4 LSB times the square of the cycles since the
last reset, 1.1 LSB after 95 cycles, which is why the main pattern ends 1.6 LSB
above the ideal sum there (doc/design_notes.rst, section Integrator).

The transient benches are noiseless. With the reset sample added linearly
(the carry times it, every cycle) and the per-cycle noise in quadrature, the
3-sigma membrane noise stays within the pattern's 3 LSB margin (12 mV) for
63 cycles after a fire at tt, 80 at ss_cold and 48 at ff_hot (estimate from
the noise figures above). The pattern's 95-cycle fire-free run is longer than
that, so its last compares are not safe against noise on silicon at 3 sigma.
doc/spiketrains.rst gives a million cycles a corner on the model with that
noise (`make spiketrains` on the same run).

doc/datasheet.rst is the datasheet, whose results and plots `make datasheet`
writes from a sign-off run. doc/design_notes.rst gives the design failures
and their fixes, and doc/crossings.rst the block benches at the crossings of
the specification's ranges (every row met, outside CI).

![Membrane during the 100-cycle pattern at tt](doc/membrane_tt.png)

The plot is the membrane of the same run at tt against the ideal weighted sum,
with the fires as red lines. The whole-neuron decks simulate 533 transistors
(27 in the merged ota_core, 407 in the extracted charge core, 61 in the
comparator and phase generator, 38 in the neuron top) with 883 MIM units and
4,627 extracted capacitors. With the rest of the sign-off sharing the cores,
the pattern bench simulates its 117 clock cycles in 30 minutes at tt, about
15 s a cycle.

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
each to its own log in build/test/, which is printed when all end. This is
what CI runs, in 86 minutes on 8 cores in its last run:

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
