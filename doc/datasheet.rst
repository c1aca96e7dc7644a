rioneuron datasheet
===================

rioneuron is a charge-domain integrate-and-fire neuron for spiking inference
accelerators on SKY130, built from 1.8 V transistors and MIM capacitors. In
every cycle of a 5 MHz clock each of its eight synapses adds a signed, 4-bit
weighted charge packet to a switched-capacitor integrator, whose output is the
membrane. One weight unit moves the membrane by 1 LSB (4 mV). A StrongARM
comparator compares the membrane with the threshold reference at the start of
every cycle, and a fire resets the integrator in the same cycle, before that
cycle's packet arrives. At start-up a small SystemVerilog controller holds the
integrator in reset and searches a 6-bit trim code that cancels the offsets of
the amplifier and the comparator together, which holds the firing threshold
within 1 LSB.

The neuron follows the ideal integrate-and-fire neuron cycle by cycle::

    fire[k] = (V[k-1] >= theta)
    V[k]    = (fire[k] ? 0 : V[k-1]) + sum_i spike_i[k] * w_i

with V in LSB above the reset level and theta = (vth - vreset) / 4 mV. Every
bench uses vreset = 0.60 V and vth = 0.856 V, which is theta = 64.

Features
--------

- Eight synapses, each with a 4-bit weight and a sign bit. A full-scale step
  (all eight at +15) is 480 mV.
- Membrane range 0.34 to 1.33 V, which is vreset - 64 LSB to vth + 120 LSB at
  theta = 64.
- Firing threshold within 1 LSB after a 12-cycle start-up trim of 2 mV a step,
  with a range of -64 to +62 mV.
- The amplifier's offset is stored on Caz at every reset, so it follows
  temperature without a recalibration.
- Two-stage integrator amplifier with Ahuja's cascode compensation, drawn in
  Magic with a common-centroid input pair (160.8 x 303.7 um).
- Charge core (the eight synapses, the integrator's capacitors and switches
  and the trim DAC) drawn in Magic as one cell of 626.7 x 159.8 um, with every
  ratioed capacitor unit in one MIM array.
- Supply 1.71 to 1.89 V, 0 to 85 C, one 10 uA bias current.
- A real-number SystemVerilog model of the analog part for long spike trains.

Block diagram
-------------

::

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

Each synapse has capacitors of 1, 2, 4 and 8 units Cu (one 2 x 2 um MIM
square, about 9.2 fF) whose top plates form the node X. In phase 1 X sits at
vreset and the bottom plates of a spiking synapse at their phase-1 level. In
phase 2 X is switched onto the summing node S and the plates move to their
phase-2 level, so a charge of Cu (L1 - L2) a unit moves onto Cf = 150 Cu. A
positive weight moves its plates from vreset to vss, a negative one from vss
to vreset, and an idle bit stays on vss. The reference step is vreset itself,
and since Cf and every synapse capacitor are made of the same unit, the gain of
4 mV a unit holds at every corner.

During a reset the amplifier is in unity feedback (N to vmem) while S is held
at vreset, so Caz between S and N stores the amplifier's offset, and S sits at
vreset once the reset opens. The trim DAC hangs on S and steps once when the
reset ends, so it adds its trim to the reset level and nothing in later
cycles.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 52

   * - Port
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - Supply of every block and of the controller.
   * - vss
     - supply
     - 0 V
     - Ground and substrate.
   * - clk
     - input
     - CMOS, 0 to vdd
     - 5 MHz clock, 50% duty. The rising edge starts a cycle and sets the
       compare instant.
   * - rst_n
     - input
     - CMOS, active low
     - Reset of the controller, asserted at once and released through two
       flops on clk. Its release starts the calibration, and a new pulse of
       any width repeats it. Hold it low while the supply comes up or dips,
       and release it no sooner than 1 us after vdd is back at its level
       (section Calibration).
   * - ibias
     - input
     - 10 uA
     - Bias current into the NMOS diode of the bias block, from a
       high-impedance source.
   * - vreset
     - input
     - 0.60 V
     - Reset level, and the reference step of the synapses and the trim
       DAC. Switched capacitors load it in every cycle, so it needs a low
       impedance (the benches use 100 ohm and 50 pF).
   * - vth
     - input
     - vreset + theta x 4 mV
     - Threshold reference, 0.856 V for theta = 64. It sees the reference
       mux and a 1 pF capacitor (the benches drive it through 1 kohm with
       10 pF).
   * - spike0 to spike7
     - input
     - CMOS
     - The cycle's input spikes, one per synapse.
   * - w0_0 to w7_3
     - input
     - CMOS, static
     - Weight magnitudes, four bits per synapse (wN_3 is the MSB).
   * - s0 to s7
     - input
     - CMOS, static
     - Weight signs, 1 for a negative weight.
   * - fire
     - output
     - CMOS
     - Registered output spike, high for the cycle after each fire.
   * - ready
     - output
     - CMOS
     - High once the calibration is done.
   * - trim_saturated
     - output
     - CMOS
     - Rises with ready when the search ended on code 0 or 63. The offset may
       then lie outside the trim range, or the comparator may be stuck, so
       the threshold is not trimmed. It clears with rst_n.
   * - vmem
     - output
     - analog, 0.34 to 1.33 V
     - The membrane, for test. Its load adds to the integrator's (the
       benches put 50 fF on it).

Inside the neuron the controller (neuron_ctrl) registers the comparator's
spike_latch and drives trim[5:0], cal, rst_req and the synapse mask. Each of
its outputs reaches the switches through one inverter.

Operation and timing
--------------------

A cycle starts at the rising edge of clk and lasts 200 ns. Phase 2 of the
previous cycle ends first, with phi2e taking X off S before phi2 releases the
bottom plates. The strobe follows once X has left S, so the comparator's
kickback is not carried onto Cf, and the NOR SR latch holds the decision
(spike_latch) until the next strobe. Phase 1 then starts: X goes to vreset,
the synapse latches open, and each bottom plate goes to its phase-1 level.
Once the comparator has decided, phi1r opens the reset gate, and if
spike_latch or rst_req is high the integrator resets (N to vmem, S to vreset)
for the rest of phase 1. Phase 1 ends just after the falling clk edge, and
phase 2 then moves the packet onto Cf and leaves the membrane about 100 ns to
settle before the next compare.

The times below are from the phases bench of ``bash .ci/run`` on a clean clone
of commit ec42a72, with the phase generator and the comparator from their
schematics. They run from the 50% point of the bench clock (1 ns edges
through 1 kohm). The rows that hold the gaps between these events are among
the project's own rows in the results.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 14

   * - Event
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
   * - After the rising edge: phi2e falls (50%), X leaves S
     - 0.36
     - 0.48
     - 0.26
   * - phi2 falls (50%), the bottom plates are released
     - 0.81
     - 1.04
     - 0.64
   * - strobe rises (50%), the compare instant
     - 2.36
     - 2.83
     - 2.21
   * - phi1 starts (10%), X to vreset, the synapse latches open
     - 3.00
     - 3.78
     - 2.69
   * - spike_latch rises (50%) for 1 mV above the trip point
     - 3.36
     - 6.67
     - 2.76
   * - phi1r rises (50%), the reset starts on a fire or rst_req
     - 8.13
     - 10.86
     - 7.00
   * - After the falling edge: phi1e falls (50%), X leaves vreset
     - 0.55
     - 0.72
     - 0.38
   * - phi1r has ended (10%), the reset switches open
     - 0.89
     - 1.18
     - 0.65
   * - phi1 falls (50%), the synapse latches close
     - 0.95
     - 1.22
     - 0.74
   * - phi2 starts (10%), X onto S, the packet moves
     - 2.22
     - 2.92
     - 1.75
   * - strobe falls (50%), the comparator resets
     - 4.50
     - 6.23
     - 3.41

The spikes of a cycle are applied after the rising edge that starts it and
must hold until the next rising edge. Every bench applies them 1 ns after the
edge. Each synapse latches spike and sign in a latch that is transparent in
phase 1 only, so an input that changes just after the edge cannot move a
bottom plate while phase 2 is still ending, and the value at the end of phase
1 is the one integrated. The weights and signs are static configuration, set
before rst_n is released in every bench.

The strobe after edge k compares V[k-1], the membrane left by cycle k-1. A
fire resets the integrator in phase 1 of cycle k, and the packet of cycle k
follows in phase 2, so no input is lost to a reset. The controller registers
spike_latch at edge k+1, which is safe because the comparator decided about
198 ns earlier, and fire is then high until edge k+2. A spike applied in
cycle k can therefore first show at fire after edge k+2.

Calibration
-----------

rst_n low sets the trim code to 32 and asserts cal, rst_req and the synapse
mask. With cal the comparator's reference is switched to vreset and the half
step of the trim DAC is off, with rst_req the integrator resets in every
phase 1, and with the mask every synapse is idle. After each reset the
membrane sits at vreset plus the amplifier's offset, the charge of the reset
switch and the trim, and the comparator adds its own offset, so each decision
gives the sign of the total. This is what a fire does in operation, so the
search cancels exactly the offsets that operation sees.

rst_n clears the controller at once, and its release passes two flops, so
the controller leaves reset at the second rising edge after the release. The
integrator is therefore reset at code 32 for at least one whole cycle before
the first trial is compared, however short the pulse was. The search starts
at the next edge and sets the six bits MSB first. A code set at a rising edge is applied by that cycle's
reset, compared at the next strobe and registered at the edge after, so each
trial code is held for two cycles and judged on the second. A decision above
the reference clears the trial bit. Six bits take 12 cycles.

After the supply comes up, at power-up or after any dip, the integrator
takes about seven cycles (1.4 us) to come back to its reset level, and a
search begun sooner judges its first trials on that recovery. rst_n must
therefore be held low until the supply is at its level and released no sooner
than 1 us after that. The first trial is then compared at least 1.4 us after
the supply is up, when the reset level is within about 1 mV (half a trim step)
of its settled value at ss_cold (scratch deck of the analog part held in reset
after the ramp, in the design note named below). With the supply ramped from 0 V in 20 ns and
rst_n released 1 us later, the threshold error is -0.19 to +0.19 LSB at
ss_cold and -0.56 to +0.31 LSB at ff_hot over 20 mismatch samples, and
+0.19 LSB on the nominal part at both corners after a 400 ns power-down and
return (``signoff sim`` of the trim_power and trim_return benches, both drawn
cells extracted; the rows threshold_error_power_up and threshold_error_return
hold the nominal part). Released 130 ns after the
supply is up, the nominal part at ss_cold ends on code 32 against 29 and fires
1.69 LSB early (Design notes, Search begun while the integrator recovers from
the supply ramp).

The hand-over takes one more cycle. At the edge E of the last decision the
controller sets the final code and clears cal, which switches the reference to
vth and turns the half step on, while rst_req and the mask stay for one more
cycle, so cycle E starts from a reset with the final code. At E+1 ready rises
and the mask clears. The decision registered at E+1 was made against vreset
and is dropped, so fire stays low, and from E+2 on fire is the registered
comparator output. The first spikes are taken in the cycle that starts at
E+1. In the benches rst_n is released 50 ns into the run, before the first
rising edge, the search starts at the third rising edge, and ready rises at
the fifteenth (edge 14), 12 cycles (2.4 us) after the search starts.

Each trim code moves the reset level by (code - 32) x 2 mV, from -64 to +62
mV. The DAC's binary capacitors are units of Cu/2 on S, whose bottom plates
sit at one level during a reset and step once when it ends. The kit's MIM
model adds an edge term, so the half unit is sized on the kit's formula
(1.37 um square) to stay within 3.8% of Cu/2 over the capacitor corners. The
mean step is 2.00 to 2.11 mV a code (model bench, from resets at codes 24 and
40, at tt, ss_cold and ff_hot), and single steps differ from it: the step from
code 31 to code 32 is the smallest, more than 5% short of 2 mV. A 1 mV half step is added in operation only,
so the search's residue of up to one step on one side becomes plus or minus
half a step. The offset before trim that the search cancels is reported with
the results, over 20 mismatch samples at ss_cold and at ff_hot.

A search that ends on code 0 or 63 has run into the end of the trim range.
Either the offset is larger than the range, or the comparator is stuck and
gave the same decision six times. ready rises all the same, and
trim_saturated rises with it and stays high until the next rst_n.

The logic bench (``make logic``) runs the controller in Icarus against the
real-number model at its built-in defaults (ideal gains, no drift, leak or
residue, a 1 mV half step). Each scene sets only the reset level, the trim
step and the comparator's offset, which it sweeps over the trim range and
beyond. Scenes with a comparator stuck at either level and with rst_n arriving
during the search and during the hand-over are among them.

Behavioural model
-----------------

A real-number SystemVerilog model of the analog part (rtl/neuron_model.sv)
runs with the controller, cycle by cycle, and serves the long spike trains
that the transistor benches cannot reach. Between resets it advances the
settled membrane by::

    settled += packet + drift - leak * (settled + packet - vreset)

and a compare sees settled - residue * packet. A synapse's packet is the sum
of its weight bits' gains for its sign, plus an offset for its sign when the
weight is not zero. A reset sets the membrane to reset_level + trim_step x
(code - 32), and the comparator fires when the membrane exceeds the reference
(vth, or vreset in calibration) by comparator_offset. The parameters are read
from a file, one set a corner. The model has no term for the slow rise of a
long fire-free run at ff_hot (section Membrane noise and the fire-free run),
which is most of its difference from the transistors there.

The model bench finds every parameter at the corner it runs at, from a
31-cycle block simulation of the analog part without its controller. Seven
resets with vth bisected give the reset level and the comparator's trip
point, resets at codes 24 and 40 the trim step, one reset in calibration the
half step that calibration leaves out, idle cycles near 0, 60 and
120 LSB the drift and the leak, one bit at a time in both signs and one
synapse at +15 and at -15 the gains and offsets, and a +90 LSB step the
settling residue. It then runs the 100-cycle pattern on the whole transistor
neuron and on the model, with the controller's own search in both, and
compares the two membranes at every compare instant (row model_agreement, 2
LSB). A model whose comparator trips a few mV off can keep its membrane within
2 LSB and still search another code, so two rows of the project's own also
ask for the transistors' trim code from the model's search (model_trim_code)
and for no cycle that fires differently (model_fires). The packets bench measures the one-bit packets alone, for the row
packet_bit_error (0.25 LSB), which a unit missing from any bit would break.

Long spike trains of a million cycles a corner run on the model by ``make
spiketrains``, and their results are in the document Long spike trains on the
model.

Ahuja's compensation at 1.8 V
-----------------------------

The integrator amplifier is a two-stage OTA with a PMOS input pair (160 uA
tail) and an NMOS mirror load, followed by an NMOS common-source stage (XM6)
with a 200 uA PMOS source. It is compensated by the technique of
B. K. Ahuja, "An Improved Frequency Compensation Technique for CMOS
Operational Amplifiers", IEEE Journal of Solid-State Circuits, 1983. Cc (3.4
pF, two MIM plates) runs from the output to the source of a common-gate NMOS, XMc, whose drain
is the first-stage output n1. The feedback current reaches n1 through XMc, so
Cc has no feedforward path and the loop has no right-half-plane zero. A sink
(XMsink) sets XMc's current Ic, and a matched PMOS source (XMret) returns Ic
to n1. The technique was first published for an older process with a larger
supply, and four things had to change to carry it to 1.8 V.

Headroom of the cascode. n1 is the gate of the output stage, so it sits one
NMOS gate voltage above ground, about 0.7 V. XMc, XMsink and the sink's
degeneration resistor (0.13 V) must all stay saturated below that level. The
stack is tightest at the slow, cold corner (ss, 1.71 V, 0 C), where the
thresholds are highest and the high-resistor corner raises every resistor
drop. XMc is therefore short and wide (96/0.25 um), which keeps its overdrive
small, and its gate comes from a replica of XMc on a 45 kohm resistor. The
replica holds XMc's source (xc) near 0.45 V at every corner and tracks XMc's
threshold over process and temperature. The first cascode bias was a diode,
whose voltage rose with temperature while XMc's gate voltage fell, and it
pushed XMc into triode at ff_hot with a reset phase margin of 52 degrees (loop
bench on the schematic, Design notes, section Integrator amplifier).
``make headroom`` sweeps the amplifier's schematic with its inputs at 0.6 V
and its output at both ends of the membrane range, and reads each device's
vdsat. At ss_cold XMc keeps 171 to 179 mV of drain-source voltage beyond its
vdsat and the sink 170 mV, with n1 at 0.72 to 0.73 V. At tt the margins are
165 to 173 mV and 140 mV, and at ff_hot 142 to 150 mV and 93 mV. The loop
and settle rows hold at every corner on the extracted layout.

Current to slew Cc. When the output rises, Cc's current enters xc, and XMc
carries what is left of Ic after it. XMc turns off once Cc takes all of Ic,
so the rising slew rate can be no more than Ic / Cc. Cc had to grow from the
first cut's 0.66 pF to 3.4 pF, because the amplifier's noise that Caz freezes
at every reset falls only as kT/Cc (Design notes, section Integrator
amplifier, which gives the steps with their figures). The settling budget
allows about 20 ns of slew for a 480 mV step, about 24 V/us, which at 3.4 pF
needs about 80 uA. The branch therefore carries 80 uA where the first cut had
40 uA, and the first stage went to a 160 uA tail to keep its bandwidth with
the larger Cc. The branch is also sized for gm and not only for slew. With too
small a gm in XMc the Ahuja pole pair is underdamped, and in the hold phase
the loop crosses unity a second time (Design review, case R8). XMc is sized for
about 1.8 mS, which puts the Ahuja zero near 1.5 times the unity-gain
frequency, and the loop bench scores every unity-gain crossing.

Noise of the branch. The sink and the return inject their noise straight into
n1, and in this kit an NMOS has several times the textbook channel noise. In
the first cut the Ahuja sink, its source and their bias devices made about
240 uV rms (root sum of squares) of the 310 uV frozen on Caz (reset copy of
the noise bench at tt on the first-cut schematic, Design notes, section
Integrator amplifier). The
sink and the mirror load are now long and degenerated, and every bias line
that feeds current into n1 has its own diode and RC filter.

Gain of the first stage. X samples vreset in phase 1 and joins S in phase 2,
and S sits dV/A from vreset while the membrane is dV above its reset level,
so the membrane leaks toward the reset level by 0.88/A of its height in every
cycle (0.88 is the carry of X onto Cf). The short pair (360/0.25 um), which
keeps the tail in saturation at ss_cold, has an output resistance of only
20 kohm at ff_hot, which alone would hold the amplifier to 69 dB, a leak of
about 300 ppm a cycle, or about 2 LSB lost over 93 cycles held 3 LSB below
threshold. A longer pair would raise the kit's pfet threshold and take the
tail out of saturation, so XM2's drain is cascoded instead, by XMk2 with its
gate on vss, which holds XM2's drain one vsg up, near 1 V. Only the output
side is cascoded, because d1 is a diode node whose resistance the pair does
not set. The gain is 84.5 dB at worst (row dc_gain in the results). With n1
unloaded more of the amplifier's noise is frozen on Caz, which the 3.4 pF Cc
and the 40 x 20 um MOS capacitors of the sink, return and tail filters keep
within the 16-cycle noise row. The tail keeps 53 mV above saturation at
ss_cold.

Synapse switches
----------------

Every switch in the synapses and the trim DAC passes vreset (0.60 V) or vss,
never a level near vdd. An NMOS passes such a level with most of the supply as
gate drive, while a PMOS passing 0.6 V has only 0.6 V of gate drive. At
ss_cold a PMOS passing 0.6 V has about 60 Mohm against 1.3 kohm for the NMOS
beside it (the device figures noted in the synapse's schematic), so the
switches are single NMOS devices and not transmission gates. Four switches lie
in series from a rail to a plate, about 5 kohm for bit 3 at ss_cold, and every
plate settles within 6 ns of a phase edge. The reference mux, which passes
vth as well as vreset, keeps transmission gates.

Membrane noise and the fire-free run
------------------------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the transient benches are noiseless and the membrane noise is an
estimate from .noise (noise bench). Two kinds of sample reach the membrane.
In every cycle X carries its own sample and the noise of S onto Cf, scaled by
the carry C_X/Cf (cycle_uv), and these add in quadrature from cycle to cycle.
At every reset Caz freezes the amplifier's noise together with its offset, and
X carries that sample onto the membrane in every cycle until the next reset,
so it adds linearly. After n cycles since the last fire the rms noise is::

    sigma(n) = sqrt(n * cycle_uv^2 + (carry * n * caz_uv(n))^2)

The carry is not typed in. The noise bench measures it in an AC run of the
integrator with X on S and with X open, on the extracted charge core, so the
wiring and switches on X count (about 0.8, the synapses' 120 units over Cf's
150). Offset storage removes only the slow part of the amplifier's noise. A
component at frequency f that is stored at a reset and read n cycles later
is left with |1 - exp(-j 2 pi f n T)|^2 of its power, so the bench sweeps the
Caz sample from 1 kHz and weights it that way, for 16 cycles (caz_sample_uv)
and for the pattern's 95 (caz_run_uv). Above 1/(6 n T), where the weight
first reaches 1, the whole sample is taken.

The Caz sample dominates any run longer than a few cycles. The 100-cycle
pattern keeps every compare at least 3 LSB (12 mV) from the threshold, and the
membrane noise table in the results gives, per corner, the longest fire-free
run whose 3-sigma noise still fits that margin (estimate from .noise). A
longer run works the same way, but its last compares no longer keep the
pattern's margin against noise at 3 sigma. In the run of the results the
pattern's own 95-cycle fire-free run is longer than that at every corner, so
its last compares would not be safe against noise on silicon, which the
noiseless transient benches cannot show.

A million cycles a corner of seeded random patterns on the model, with this
noise drawn from seeded generators, agree with that estimate (``make
spiketrains`` on the model and noise benches of commit ec42a72, document Long
spike trains on the model). No fire-free run of up to 40 cycles fired
otherwise than the ideal neuron at any corner, and runs of 41 to 60 cycles did
so in 0.6 percent of cases at ff_hot. Runs of 81 to 100 cycles did so in 0.9
to 7.4 percent of cases and runs of 181 to 200 cycles in 25 to 31 percent.
Without noise the model fires as the ideal neuron in every run of up to 160
cycles at every corner, and the transistor neuron fires right after 93 cycles
held 3 LSB below threshold at every corner (pattern_hold bench, row
fire_hold). At ff_hot about 18 fA of junction leakage leaves N, so S and
with it the membrane rise by about 1.1 LSB over 95 cycles after a reset, which
the model does not hold (scratch run in Design notes, Leak of 690 ppm a cycle,
and a fire missed after a long run near threshold). For a user this means a fire-free run of at most
48 cycles at every corner when any compare may come within 3 LSB of the
threshold.

Because Caz stores the offset again at every reset, the offset storage follows
temperature and supply with no recalibration, and the noise sample is drawn
afresh at every fire. A static offset null set once at start-up was reviewed
in its place and set aside, because a null set at one temperature drifts with
it (Design review, section Offset null in place of Caz).

Power
-----

The supply power at 5 MHz is the row power in the results, judged at tt as
the specification gives it (power bench, ota_core and the charge core
extracted, the comparator and the phase generator from their schematics). The
project's own rows report it at every corner with the currents out of the
vreset and vth sources over the same ten cycles of the input pattern. Most of
the supply current is the integrator amplifier, whose branches are set to
160 uA (tail), 80 uA (Ahuja branch) and 200 uA (output stage). The vreset
source charges the synapse plates and the trim DAC in every cycle and
delivers about 5 uA, so the vreset line of an array of neurons must be sized
for that current per neuron. The vth source only sees the reference mux and
a gate, and its current is below 3 nA.

The controller adds the power that the flow bench prints, from OpenROAD's
report_power on the routed controller at the typical Liberty corner, with
spike_latch toggling in one cycle of ten (``make flow``, routed layout). The
flow bench also prints the routed controller's cells, flip-flops and die
area, and its setup and hold slack at the slow and fast Liberty corners with
a 5% derate, which the results table lists under those corners.

Results
-------

The tables and plots below come from one run of ``bash .ci/run`` on a clean
clone of commit ec42a72 with an empty HOME, 86 minutes on 8 cores. All three
sign-off configurations ended in SIGNOFF PASS, and all four planted faults
were caught. The whole-neuron benches simulate the extracted ota_core (its
fingers merged) and the extracted charge core, with the comparator and the
phase generator from their schematics. The model's membrane stayed within
1.17 LSB of the transistors' at every compare instant (0.22, 0.26 and 1.17 LSB
at tt, ss_cold and ff_hot), the model's search found the same trim code as
the transistors' at each corner, and no fire differed. The start-up rows
threshold_error_power_up and threshold_error_return and their fault came
after that run and are not in these tables; section Calibration gives their
figures.

.. generated datasheet results: start

Generated by ``make datasheet`` (``python3 -m rioneuron.datasheet_tables`` and
``python3 -m rioneuron.datasheet_plots``) from the sign-off run that
``make test`` left in build/signoff/rioneuron, on commit ec42a72. Rerun the
target on a new run rather than editing this part.

Corners: tt, ss_cold and ff_hot. The netlist column says what was simulated.
Extracted means that every listed block in the bench came from its extracted
layout (drawn: ota_core and charge_core). The integrator's capacitors and
switches around the amplifier in the loop, settle and noise benches are no
listed block and are always netlist. Schematic means that at least one undrawn
block came from its schematic with estimated wire loads, while the drawn blocks
stayed extracted. Model means the real-number model. A row that the run did not
measure reads not measured, a corner that a row does not cover reads not run,
and a figure outside its limit is printed in bold.

Specification's rows
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 6 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Model membrane against the transistors at every compare instant of the 100-cycle pattern (``model_agreement``)
     - at most 2 LSB
     - 0.2202
     - 0.2612
     - 1.169
     - LSB
     - model against schematic
   * - Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum, typical corner (``fire_pattern_tt``)
     - at most 0
     - 0
     - not run
     - not run
     - 
     - schematic
   * - Cycles of the 100-cycle pattern that fire otherwise than the ideal weighted sum (``fire_pattern``)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - schematic
   * - Membrane after 16 mixed-sign cycles netting +7 LSB each, against the ideal sum (``accumulate16``)
     - at least -2 LSB, at most 2 LSB
     - -0.06394
     - 0.00305
     - -0.04357
     - LSB
     - schematic
   * - Supply power at 5 MHz (``power``)
     - at most 1.3 mW
     - 0.9873
     - not run
     - not run
     - mW
     - schematic
   * - Firing threshold error after the start-up trim, 20 mismatch samples (``threshold_error``)
     - at least -1 LSB, at most 1 LSB
     - not run
     - 0.3125 (worst of 20)
     - -0.5625 (worst of 20)
     - LSB
     - schematic
   * - Firing threshold error after the start-up trim, within half an LSB (``threshold_error_half``)
     - at least -0.5 LSB, at most 0.5 LSB (stretch)
     - not run
     - 0.3125 (worst of 20)
     - **-0.5625 miss** (worst of 20)
     - LSB
     - schematic
   * - Threshold offset before trim, standard deviation of 20 mismatch samples (reported) (``offset_spread``)
     - none, reported (stretch)
     - not run
     - 5.929 (sigma of 20)
     - 7.537 (sigma of 20)
     - mV
     - schematic
   * - Membrane noise per cycle, rms (estimate from .noise) (``noise_cycle``)
     - none, reported (stretch)
     - 113
     - 108.6
     - 127.6
     - uV
     - extracted
   * - Membrane noise after 16 cycles, rms (estimate from .noise) (``noise_16``)
     - none, reported (stretch)
     - 1077
     - 884.9
     - 1393
     - uV
     - extracted
   * - Phase margin, integrate phase (``pm_integrate``)
     - at least 55 deg
     - 90.12
     - 91.11
     - 89.7
     - deg
     - extracted
   * - Phase margin, hold phase (the loop while the comparator decides) (``pm_hold``)
     - at least 55 deg
     - 89.11
     - 89.52
     - 88.98
     - deg
     - extracted
   * - Phase margin, unity-feedback reset phase (``pm_reset``)
     - at least 55 deg
     - 65.23
     - 66.8
     - 63.87
     - deg
     - extracted
   * - OTA DC gain (``dc_gain``)
     - at least 60 dB
     - 88.9
     - 90.16
     - 84.5
     - dB
     - extracted
   * - Settling to 0.1% (0.48 mV) of a 480 mV membrane step (``settling``)
     - at most 80 ns
     - 70.15
     - 73.11
     - 71.91
     - ns
     - extracted
   * - Settling to 0.1% of a 480 mV step, for a 10 MHz clock (``settling_10mhz``)
     - at most 40 ns (stretch)
     - not measured
     - not measured
     - not measured
     - ns
     - not measured
   * - Errors of the self-checking logic bench (``logic_bench``)
     - at most 0
     - 0 (no corner)
     - no SPICE corner
     - no SPICE corner
     - 
     - RTL and model (built-in defaults)
   * - Logic outputs unknown after reset, Icarus (``logic_reset``)
     - at most 0
     - 0 (no corner)
     - no SPICE corner
     - no SPICE corner
     - 
     - RTL
   * - Logic setup slack, worst of slow and fast corners, 5% derate (``logic_setup_slack``)
     - at least 0 ns
     - 4.483 (slow and fast Liberty)
     - no SPICE corner
     - no SPICE corner
     - ns
     - routed layout
   * - Logic hold slack, worst of slow and fast corners, 5% derate (``logic_hold_slack``)
     - at least 0 ns
     - 0.2326 (slow and fast Liberty)
     - no SPICE corner
     - no SPICE corner
     - ns
     - routed layout
   * - Violations in the routed logic (``logic_route``)
     - at most 0
     - 0 (slow and fast Liberty)
     - no SPICE corner
     - no SPICE corner
     - 
     - routed layout

Mismatch samples
~~~~~~~~~~~~~~~~

Each sample is one fixed-seed mismatch draw of the whole neuron, trimmed by the
start-up search and then measured. Worst is the sample closest to a limit, or
the largest figure of a row that has none. The rows of a statistic (the offset
before trim) list the figure of each sample, and the statistic itself is in the
table above.

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 8 14 8 8 6

   * - Row
     - Corner
     - Limit
     - Samples
     - Worst
     - Least
     - Greatest
     - Unit
   * - Firing threshold error after the start-up trim, 20 mismatch samples (``threshold_error``)
     - ss_cold
     - at least -1 LSB, at most 1 LSB
     - 20
     - 0.3125 (sample 4)
     - -0.1875
     - 0.3125
     - LSB
   * - Firing threshold error after the start-up trim, 20 mismatch samples (``threshold_error``)
     - ff_hot
     - at least -1 LSB, at most 1 LSB
     - 20
     - -0.5625 (sample 5)
     - -0.5625
     - 0.3125
     - LSB
   * - Firing threshold error after the start-up trim, within half an LSB (``threshold_error_half``)
     - ss_cold
     - at least -0.5 LSB, at most 0.5 LSB (stretch)
     - 20
     - 0.3125 (sample 4)
     - -0.1875
     - 0.3125
     - LSB
   * - Firing threshold error after the start-up trim, within half an LSB (``threshold_error_half``)
     - ff_hot
     - at least -0.5 LSB, at most 0.5 LSB (stretch)
     - 20
     - **-0.5625 miss** (sample 5)
     - -0.5625
     - 0.3125
     - LSB
   * - Threshold offset before trim, standard deviation of 20 mismatch samples (reported) (``offset_spread``)
     - ss_cold
     - none, reported (stretch)
     - 20
     - 18 (sample 3)
     - -6
     - 18
     - mV
   * - Threshold offset before trim, standard deviation of 20 mismatch samples (reported) (``offset_spread``)
     - ff_hot
     - none, reported (stretch)
     - 20
     - 16 (sample 3)
     - -12
     - 16
     - mV

Membrane noise
~~~~~~~~~~~~~~

Estimates from .noise (noise bench, extracted). The sums after 16 and 95 cycles
add the per-cycle noise in quadrature and the carry times the Caz sample,
weighted for that run, linearly in every cycle.

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 10 8

   * - Figure (estimate from .noise)
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Carry of X onto Cf, C_X/Cf, simulated (carry)
     - 0.881
     - 0.872
     - 0.901
     - 
   * - Noise that X carries onto the membrane in every cycle, rms (cycle_uv)
     - 113
     - 108.6
     - 127.6
     - uV
   * - Amplifier noise frozen on Caz when the reset opens, as storage leaves it after 16 cycles, rms (caz_sample_uv)
     - 69.4
     - 55.25
     - 89.87
     - uV
   * - The same after 95 cycles, rms (caz_run_uv)
     - 69.64
     - 55.46
     - 90.13
     - uV
   * - Membrane noise 16 cycles after a fire, rms
     - 1077
     - 884.9
     - 1393
     - uV
   * - Membrane noise 95 cycles after a fire, rms
     - 5930
     - 4715
     - 7817
     - uV
   * - Longest fire-free run whose 3-sigma noise stays within 3 LSB (12 mV)
     - 63
     - 80
     - 48
     - cycles

The project's own rows
~~~~~~~~~~~~~~~~~~~~~~

Budgets and timing rows that the design sets itself beside the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 6 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Cycles of a 100-cycle pattern held 3 LSB below threshold for 93 cycles and then stepped 3 LSB above it that fire otherwise than the ideal weighted sum (``fire_hold``)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - schematic
   * - Trim code of the model's search minus that of the transistors (``model_trim_code``)
     - at least 0, at most 0
     - 0
     - 0
     - 0
     - 
     - model against schematic
   * - Cycles of the 100-cycle pattern in which the model and the transistors fire differently (``model_fires``)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - model against schematic
   * - Membrane drift per idle cycle at the reset level, over 16 idle cycles after a fire (``idle_drift``)
     - at least -0.015 LSB, at most 0.015 LSB
     - 0.004239
     - 0.01143
     - 0.005356
     - LSB
     - schematic
   * - Largest difference of the reset levels of two parts with different histories over the ten resets that follow (``reset_memory``)
     - at most 0.1 LSB
     - 0.00895
     - 0.01305
     - 0.0067
     - LSB
     - schematic
   * - Amplifier noise frozen on Caz when the reset opens, rms (estimate from .noise) (``noise_reset_sample``)
     - at most 100 uV
     - 69.4
     - 55.25
     - 89.87
     - uV
     - extracted
   * - Membrane noise after 16 cycles with the reset sample added linearly, rms (estimate from .noise) (``noise_16_budget``)
     - at most 1400 uV
     - 1077
     - 884.9
     - 1393
     - uV
     - extracted
   * - Amplifier noise frozen on Caz, as offset storage leaves it after 95 cycles, rms (estimate from .noise, reported) (``noise_reset_sample_run``)
     - none, reported (stretch)
     - 69.64
     - 55.46
     - 90.13
     - uV
     - extracted
   * - Carry of X onto Cf (C_X/Cf) with the wiring and switches on X, from an AC run (reported) (``noise_carry``)
     - none, reported (stretch)
     - 0.8808
     - 0.8721
     - 0.9014
     - 
     - extracted
   * - Membrane noise after the 95-cycle fire-free run of the 100-cycle pattern, rms (estimate from .noise, reported) (``noise_run``)
     - none, reported (stretch)
     - 5930
     - 4715
     - 7817
     - uV
     - extracted
   * - Supply power at 5 MHz at every corner (reported) (``power_corners``)
     - none, reported (stretch)
     - 0.9873
     - 0.9075
     - 1.078
     - mW
     - schematic
   * - Current out of the vreset source at 5 MHz over ten cycles of the input pattern (reported) (``power_vreset``)
     - none, reported (stretch)
     - 5.004
     - 5.432
     - 4.597
     - uA
     - schematic
   * - Current out of the vth source at 5 MHz over ten cycles of the input pattern (reported) (``power_vth``)
     - none, reported (stretch)
     - -0.0001173
     - 0.002745
     - -0.0001219
     - uA
     - schematic
   * - Worst packet of one weight bit in either sign against its 1, 2, 4 or 8 LSB (``packet_bit_error``)
     - at most 0.25 LSB
     - 0.006896
     - 0.01328
     - 0.006371
     - LSB
     - schematic
   * - Comparator decision time for 1 mV past its trip point, before phi1r may start the reset (``comparator_decide``)
     - at most 5 ns
     - 1.019
     - 3.961
     - 0.5684
     - ns
     - schematic
   * - Latch outputs that change or are both high while the StrongARM resets (``comparator_hold``)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - schematic
   * - Trip point at a 0.6 V reference minus that at 0.86 V; the trim is found at the first and used at the second (``comparator_offset_shift``)
     - at least -1 mV, at most 1 mV
     - -0.3418
     - -0.7617
     - -0.1367
     - mV
     - schematic
   * - Non-overlap of phase 2 and phase 1 at the rising clk edge (``phases_gap_rising``)
     - at least 0.3 ns
     - 1.696
     - 2.125
     - 1.61
     - ns
     - schematic
   * - Non-overlap of phase 1 and phase 2 at the falling clk edge (``phases_gap_falling``)
     - at least 0.3 ns
     - 0.7338
     - 1.025
     - 0.5512
     - ns
     - schematic
   * - Strobe after X has left S, so its kickback is not carried onto Cf (``phases_strobe_after_phi2e``)
     - at least 1 ns
     - 1.78
     - 2.077
     - 1.722
     - ns
     - schematic
   * - X leaves vreset before the bottom plates move at the end of phase 1 (``phases_phi1e_before_phi1``)
     - at least 0.1 ns
     - 0.408
     - 0.5044
     - 0.3516
     - ns
     - schematic
   * - X leaves S before the bottom plates move at the end of phase 2 (``phases_phi2e_before_phi2``)
     - at least 0.1 ns
     - 0.4517
     - 0.5653
     - 0.3846
     - ns
     - schematic
   * - phi1r after the strobe, so the reset gate sees the comparator's decision (``phases_reset_after_decision``)
     - at least 4 ns
     - 5.77
     - 8.037
     - 4.791
     - ns
     - schematic
   * - End of strobe after phi1r, so the comparator's reset kick comes after the integrator's reset switches have opened and is not stored on Caz (``phases_comparator_reset_late``)
     - at least 1.5 ns
     - 3.607
     - 5.048
     - 2.761
     - ns
     - schematic
   * - phi1r after the comparator's decision on 1 mV, both timed on the phase generator's strobe in one run (``comparator_before_reset``)
     - at least 1 ns
     - 4.698
     - 4.184
     - 4.168
     - ns
     - schematic

Plots
~~~~~

.. figure:: loop_gain.png
   :width: 90%

   Loop gain of the integrator in the integrate, hold and reset phases at tt,
   ss_cold and ff_hot, from Middlebrook's injection in the loop bench of the
   ``make test`` run above (extracted).

.. figure:: settling.png
   :width: 90%

   The 480 mV membrane step up and down at tt, ss_cold and ff_hot, with the
   0.1% band (0.48 mV), from the settle bench of the run above (extracted).
   Time runs from the 50% point of phi2.

.. figure:: threshold_error.png
   :width: 90%

   Threshold error after the start-up trim for every mismatch sample at ss_cold
   and ff_hot, from the trim bench of the ``make test`` run above (schematic).
   The row asks for 1 LSB either way and the stretch row for half of that.

.. figure:: membrane_noise.png
   :width: 90%

   Membrane noise against the cycles since the last fire, estimate from .noise,
   summed from the noise bench's figures at tt, ss_cold and ff_hot in the
   ``make test`` run above (extracted). The dots mark the longest fire-free run
   whose 3-sigma noise fits the pattern's 3 LSB margin.

.. generated datasheet results: end

.. figure:: membrane_tt.png
   :width: 100%

   Membrane during the 100-cycle pattern at tt against the ideal weighted sum,
   with the fires as red lines. Drawn by rioneuron.pattern_check, the plot
   script of ``make pattern``, from the pattern bench at tt of
   ``bash .ci/run`` on a clean clone of commit ec42a72, with ota_core and
   the charge core extracted and the comparator and phase generator from
   their schematics.

.. figure:: ota_core_layout.png
   :width: 50%

   ota_core (bias and amplifier) as drawn, 160.8 x 303.7 um, rendered by
   ``make layout-png`` from layout/ota_core.tcl as of commit 65e7253.

.. figure:: charge_core_layout.png
   :width: 100%

   charge_core as drawn, 626.7 x 159.8 um, rendered by ``make layout-png``
   from layout/charge_core.tcl as of commit 6d70074. The MIM arrays sit
   at the upper left: Caz, then the unit array of the eight synapses and Cf
   (five Cf columns on each side of the eight synapse columns, one dummy
   ring), then the trim DAC's half units. The switch and latch cells of the
   integrator network, the eight synapses and the trim DAC form a row along
   the bottom edge.

Pending
-------

Every binding row is met in the run of the results. Two stretch rows stand in
the project's pending list, and one limitation of the extraction tool:

- settling_10mhz (40 ns for a 10 MHz clock) is not measured, because the
  10 MHz mode is not built yet. At 5 MHz the settling is 70.1 to 73.1 ns with
  both drawn cells extracted, and the mode needs about twice the
  integrate-phase bandwidth.
- threshold_error_half (0.5 LSB): 38 of the 40 mismatch samples are within,
  and ff_hot samples 5 and 17 are at -0.5625 LSB, while the binding row at
  1 LSB is met.
- mim_plate_to_plate: Magic's extraction adds about 0.4 fF between the plates
  of every 2 um MIM unit, which the kit's model already holds (Design notes,
  Plate-to-plate capacitance of the MIM units). Every ratioed unit carries the
  same amount, so the ratios hold, and the parasitics bench takes it off.

The drawn charge core has parasitic rows of its own on its extracted layout
(signoff/charge_core.toml, tabled in doc/parasitics.rst by ``make
parasitics``), and each of its bounded rows is met: wiring on X is 5.5% of
the synapse capacitance at ss_cold and 8.3% at ff_hot against 10%, Cf is
150.012 to 150.018 synapse units against 150 within 0.1%, and the wiring
between N and vmem is 0.0019 fF against 0.05 fF.

The fire-free run of the 100-cycle pattern is longer than the run whose
3-sigma noise fits the pattern's margin (section Membrane noise and the
fire-free run). The transient benches are noiseless, so this is shown by the
noise estimate and the model's spike trains, not by a transistor run.
