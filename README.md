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

RESULTS_TABLE

## Use

The tools come from the chip image: ngspice 45 with d_cosim, Verilator, Yosys,
Icarus, OpenROAD, Magic, Netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed
on the machine, which runs every bench at every corner and holds each figure
to the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending with its reason.

Python packages are in requirements.txt (numpy, scipy, matplotlib, pytest).

The main job runs the 100-cycle input pattern on the whole neuron at the
typical corner, prints its fires against the ideal neuron, and writes the
membrane plot to doc/membrane_tt.png:

    make pattern

The tests build everything from source, run the unit tests and then the whole
sign-off; this is what CI runs:

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the neuron top |
| benches/ | ngspice decks, one a bench, and the whole-neuron fixture |
| rtl/ | the controller and its d_cosim wrapper |
| rioneuron/ | measurement code, pattern generator, trim bench |
| tests/ | unit tests; tests/cases/ holds the generated patterns, tests/faults/ the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
