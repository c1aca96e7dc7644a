Design notes
============

Each note is a failure met while the first cut was designed, with its cause
and the fix. Figures are from the schematic with estimated wire loads, run by
``signoff sim signoff/rioneuron.toml BENCH --corner CORNER`` or by a scratch
deck at the block level where the note says so.

Integrator amplifier
--------------------

Tail out of saturation at ss_cold
   With the inputs at 0.6 V the first PMOS pair (longer channel) left the tail
   52 mV below saturation at 1.71 V and 0 C. The kit's pfet threshold rises
   from about 0.65 V at 0.15 um to about 1.0 V at 0.5 um, so the pair's common
   source sat too high. The pair is now short and wide (100/0.25 um, weak
   inversion), and the tail has 63 mV to spare at ss_cold.

Mirror ratios off by 15 percent
   The pair split 5.7 and 19.3 uA because the pfet threshold shifts with width
   below about 8 um, and a 4 um reference was copied into 28 to 80 um devices.
   Every mirror device is now at least 10 um wide and the Ahuja return was
   trimmed to 38.5 um against its sink.

Offset of -7 to -14 mV
   A strongly inverted NMOS mirror load left the two pair drains at different
   voltages. The load is now 6/2 um, which puts both drains together, and the
   systematic offset is -1.1 to -2.1 mV over the corners.

Noise of 1.5 mV at vmem
   The diode that regenerated vbn was mirrored seven times into the Ahuja sink,
   so its noise dominated. Ic was cut from 70 to 40 uA, the sink moved to
   strong inversion with a 1:1 diode, and vbc got a 1 pF filter capacitor.

Settling from 48 to 124 ns with filtered bias lines
   Filter capacitors on vbp and vbn let the large output PMOS couple the output
   swing into vbp, and the Ahuja return and sink then recovered at different
   rates. Only the vbc capacitor was kept.

Reset phase margin of 57.7 degrees
   The reset loop (unity feedback, 2.4 pF behind the switch) had the smallest
   margin. The N-to-vmem switch went to 3 um (dummy 1.5 um), Cc from 0.59 to
   0.66 pF and the output NMOS to 100 um, which gives 62.8 to 65.4 degrees.

Reset sample on Caz of 310 uV
   The first cut froze 310 uV rms of amplifier noise on Caz at every reset
   (noise bench, caz_sample_uv at tt, 255 to 383 uV over the corners), and
   X carried 0.8 of it onto the membrane in every cycle until the next fire.
   ``noise v(n_reset,s_reset) vref_reset dec 10 100k 10g 1`` on the reset
   copy of the noise bench, then ``print all`` of noise2, split it by
   device: the Ahuja sink and its bias diode 138 and 134 uV, the return
   source and its feed 106 and 95 uV, the mirror load 100 and 89 uV, the
   input pair only 58 and 52 uV. The design went through the steps below.
   Each figure is caz_sample_uv of ``signoff sim signoff/rioneuron.toml
   noise --corner C`` on the schematic of that step.

   Attempt 1, separate filtered bias lines and a larger Cc. The sink and the
   return got their own diodes and RC filters (long nmos resistors and mos
   capacitors), Cc went from 0.66 to 1.6 pF with twice the first-stage
   current. 162 uV at tt. A drain-noise sweep of single devices then showed
   that this kit gives an nfet two to eight times the textbook channel noise
   (gamma 2.0 at L = 8 um, 4 to 8 at L = 0.5 um, against about 1 for a
   pfet), which is why the nmos sink, load and cascode dominated.

   Attempt 2, degeneration. The sink and the mirror load were degenerated
   with poly resistors and the sink's replicas got matching resistor units.
   140 uV at tt.

   Attempt 3, kept. Cc 3.3 pF with a 160 uA tail and an 80 uA Ahuja branch,
   and Caz from 80 to 320 units. A larger Caz lowers its own kT/C and,
   with the N switch, puts a pole in the reset loop that narrows the
   bandwidth in which the reset samples the amplifier. The N switch went
   from 3 to 5 um to keep the reset phase margin (61.6 degrees at worst
   instead of 56.0, loop bench at ss_cold). 72.6 uV at tt, 58.0 at ss_cold and 93.9 at ff_hot,
   against the 100 uV budget, with the 16-cycle estimate at 1.02, 0.84 and
   1.29 mV against 1.4 mV. On the drawn and extracted core the CI run
   (``bash .ci/run`` on commit 76e1b3b) gives 71.4, 57.1 and 92.1 uV and
   0.99, 0.82 and 1.26 mV.

   These failures were met on the way and mended. Each figure is from
   ``signoff sim signoff/rioneuron.toml BENCH --corner C`` on the schematic
   of that step, with the bench named in the item.

   - The nmos filter resistors were off at ss_cold, where a line at 1.26 V
     left them 0.45 V of gate drive, and the operating point of the noise,
     loop and settle benches failed. The
     filters now use res_high_po.
   - A filter on the output stage's gate line stretched settling to 532 ns
     at tt (settle bench), because XM7's gate-drain capacitance kicked the filtered node by
     the output swing and it recovered over microseconds. XM7 has its own
     unfiltered diode line.
   - With XM7 on the shared vbp line, its kick moved the feeds of the sink
     and return lines, which left a 0.4 mV tail 100 ns after a 480 mV step
     at ff_hot (settle bench), close to the 0.48 mV band. The separate XM7
     line removed it (0.03 mV at 100 ns).
   - A diode-generated cascode gate rose with temperature while XMc's vgs
     fell, so XMc went into triode at ff_hot and the reset margin fell to
     52 degrees (loop bench). A replica of XMc on a 45 kohm resistor holds xc near
     0.45 V at every corner.
   - Heavier mirror degeneration put d1 at 1.1 V against 0.7 V at n1, and
     the short pair's drain-induced threshold shift gave -13 mV of
     systematic offset (ota_dc, tt). Half the degeneration gives -7 mV at tt
     and -11 mV at ff_hot.
   - The return line's feed, a degenerated replica of the sink, went into
     triode at ss_cold and left the return 6.7 uA below the sink (operating
     point of the noise bench). The return now runs at a lower vsg and the
     feed keeps 55 mV.
   - Feeding the return line from the reference diode instead of the sink
     replica balanced the two currents but stretched settling to 99 to
     146 ns (settle bench, all three corners) and raised the reset sample at
     ff_hot from 94 to 103 uV (noise bench). The feed went back to the sink
     replica.

Integrator
----------

Drift of 0.075 mV a cycle from the X switches
   The X-to-vreset switch leaves its channel charge on X at the end of phase 1,
   and X hands it to S in phase 2. The X-to-S switch does the opposite, so the
   two nearly cancel, but the residue drifts the membrane every cycle until the
   next reset (about 0.5 mV a cycle for each um of difference, scratch deck at
   tt). The X-to-vreset switch is 3.85 um against 4 um, which leaves 0.015 to
   0.039 mV a cycle over the corners. The cancellation depends on matching of
   the two switches, which the mismatch runs of the trim bench will show.

Drift of -0.11 mV a cycle after Caz grew to 320 units
   With the larger Caz the membrane fell by 0.46 LSB over the 16 idle
   cycles after a fire at ff_hot (-0.25 at tt, -0.07 at ss_cold), while S
   sat within 0.011 mV of vreset (accumulate bench with S, N and the bias
   lines saved, ff_hot). The bias lines were flat, so the drift came from
   the X switches. S now has more capacitance to ground through Caz, and
   more of XMx2's charge goes to S when it opens. XMx1 went from 3.85 to
   4 um, and drift_lsb is +0.06, +0.15 and -0.03 LSB at tt, ss_cold and
   ff_hot (``signoff sim signoff/rioneuron.toml accumulate --corner C``).

Drift of 1.0 mV a cycle from the comparator's reset kick stored on Caz
   In the whole neuron at tt, S sat 1.2 mV above vreset after each reset, and
   X, which samples vreset in phase 1, carried 0.8 of that onto the membrane
   every cycle (+1.0 mV a cycle with idle inputs). The 95-cycle fire-free run
   of the pattern then fired 52 cycles early.

   First attempt: the charge that the N-to-vmem switch leaves on N was taken
   for the cause. Making the X switches 1 um wide left the drift at +1.08 mV
   a cycle. Second attempt: the dummy on N widened from 1.5 to 2.1 um, which
   nulled the drift after the calibration's last reset at tt (+0.016 mV a
   cycle) but gave -0.27 mV at ss_cold and -0.21 mV at ff_hot, and -0.28 mV
   a cycle at tt after a fire's reset (accumulate bench, drift_lsb = -1.1
   over 16 idle cycles; the pattern's membrane ran 8.6 LSB below the ideal).
   A drift that depends on what the last decision was pointed at the
   comparator.

   Cause: the phase generator ended strobe at the clock's fall, 0.4 ns
   before the reset switches opened. The StrongARM's reset kicked vmem, the
   OTA had no time to recover it, and Caz stored the error: +1.1 mV after the
   calibration's reset and +0.8 mV after a fire (S minus vreset 150 ns after
   the reset, accumulate bench at tt with the same 2.1 um dummy and the old
   and new strobe).

   Third attempt: strobe ended as phi1r rose, so that the comparator reset
   at the start of the integrator's reset. The drift went away, but the
   threshold error after trim moved to -0.94 to -1.19 LSB at ss_cold (trim
   bench, 20 samples, one outside the specification's 1 LSB, in a whole
   ``signoff run signoff/rioneuron.toml``), against -0.44 to -0.19 LSB
   before (``signoff sim signoff/rioneuron.toml trim --corner ss_cold
   --samples 4``). With a 7.5 ns strobe the comparator sat
   in reset for 190 ns between decisions, and its trip point at the 0.86 V
   threshold no longer matched the one the calibration found at 0.6 V.

   Fix: strobe keeps its length and ends 2.8 to 5.0 ns after phi1r falls
   (phases bench, ff_hot to ss_cold), once the integrator's reset switches
   are open, so the kick is taken up by the OTA in phase 2 and nothing is
   stored. The dummy is back at half of the switch (1.5 um). S then sits
   +0.03 mV from vreset after the calibration's reset and +0.12 to +0.13 mV
   after a fire at all three corners, and drift_lsb is +0.17, +0.29 and
   +0.09 LSB over 16 idle cycles at tt, ss_cold and ff_hot (accumulate
   bench, ``signoff sim signoff/rioneuron.toml accumulate --corner C``).
   The threshold error at ss_cold is -0.56 to -0.06 LSB over 4 samples
   (``signoff sim signoff/rioneuron.toml trim --corner ss_cold --samples
   4``). The row phases_comparator_reset_late keeps the end of strobe at
   least 1.5 ns after phi1r.

Reset levels that seemed to remember a history
   Two decks of the analog part that differed only after 2 us had kept
   their reset levels 0.6 to 0.8 LSB apart through ten resets (design
   review, Z3). We looked for the node with the reset_memory bench, which
   holds two copies of the analog part in one deck on shared ideal sources,
   each through its own resistors, so both are solved on the same time
   steps. Part b takes its membrane to -60 LSB, back up to +150 LSB and
   fires, while part a idles, and then both are reset ten times. The
   largest difference of their reset levels over the ten resets is 0.0037,
   0.0063 and 0.0010 LSB at tt, ss_cold and ff_hot, all of it after the
   first reset (``signoff sim signoff/rioneuron.toml reset_memory --corner
   C``, extracted ota_core and charge_core). A history of four fires from
   1.08 V gave 0.0005 LSB or less at all three corners, and that history
   and an idle part run as two separate decks at ss_cold gave the same
   reset levels to 0.0003 LSB (scratch decks). In a scratch copy of the
   pair whose part b went to -60 LSB and fired from 1.31 V, with the
   comparator's tail, p1, p2, o1, o2 and latch, the synapse latches, X, S,
   N, vmem and the bias lines saved, no node differed by more than 7 uV
   after the first reset. The largest were the filtered bias lines (vbc
   6 uV, vbn and vbr 4 uV), which fall by half or more each cycle, and vmem
   differed by 0.5 uV. The circuit keeps no memory of what it did inside
   the membrane range, and these histories did not bring back the 0.6 to
   0.8 LSB.

   The first resets from the rail do remember. The operating point leaves
   S, X and N floating in phase 2, so every bench starts with the amplifier
   saturated and vmem at the supply. The first reset brings xc, n1 and the
   tail back by 0.2 to 0.6 V, and through the gate capacitance of XMsink
   and XM5 this kicks the filtered lines (vbn by
   +7.5 mV and vbt by +1.0 mV at the next compare, ss_cold). The lines
   relax through their 30 kohm filters, vbn with about 140 ns, and the
   reset level follows them, because it is vreset plus the amplifier's
   offset at that reset. The bench prints part a's first four resets
   against its last one: -0.73, -0.15, -0.027 and -0.005 LSB at tt, -0.85,
   -0.16, -0.036 and -0.008 LSB at ss_cold, and -0.82, -0.13, -0.018 and
   -0.002 LSB at ff_hot. Scratch copies of the pair at ss_cold, with 1 nF
   added on one line in part b alone, confirm where it lives. With vbn held
   the first two resets sit 0.27 and 0.05 LSB low, with vbt held 0.66 and
   0.12 LSB, with vbc held nothing changes, and with vbn, vbt, vbr and vbc
   all held only 0.07 LSB is left after the first reset and nothing after
   the second. A part started through .ic near its reset state (vmem, N,
   S, X, n1, xc, d1 and the tail) is within 0.001 LSB of the settled level
   at its first reset. An .ic on vmem alone is not enough, because the
   island floats again before the first edge and the amplifier returns to
   the rail.

   This matters only at start-up. The controller's first trial is compared
   at the third edge and reads the reset made at the second, which sits
   0.13 to 0.16 LSB low over the corners. It can turn the MSB decision only
   where the offset lies within about 0.6 mV of it. Samples 1 and 2 of the
   trim bench at ss_cold end on codes 33 and 41 with +0.0625 LSB each,
   whether rst_n is released at 50 ns or at 450 ns, where the first trial
   reads the fourth reset (``signoff sim signoff/rioneuron.toml trim
   --corner ss_cold --samples 2``, the second with RST_RELEASE changed in a
   scratch copy). The filters set the amplifier's noise sample on Caz, so
   they cannot be made faster without raising it, and no circuit change was
   made. Holding rst_req two cycles longer after rst_n would let the first
   trial read the fourth reset (0.008 LSB at ss_cold), at two cycles more
   per start-up and a change to the controller, its model and the logic and
   trim benches.

Leak of 690 ppm a cycle, and a fire missed after a long run near threshold
   The membrane leaks toward the reset level by a fixed fraction of its
   height in every cycle. X samples vreset in phase 1 and joins S in phase
   2, so it carries C_X (vreset - V_S) onto Cf each cycle, and S follows the
   membrane by two paths once the reset opens: the amplifier's finite gain
   moves N by dV/A, and any capacitance from N to vmem puts C(N, vmem) dV
   onto N, which Caz turns into a shift of S. On the extracted core the model
   bench fitted a leak of 547, 460 and 711 ppm a cycle at tt, ss_cold and
   ff_hot (``bash .ci/run`` on commit 5224020), against 241, 190 and 344 ppm
   with the charge core's schematic. The main pattern never has to beat it at
   the 3 LSB margin, because its 95-cycle run wanders between 19 and 61 LSB
   and ends 19 LSB above threshold. The pattern_hold bench holds the membrane
   3 LSB below threshold for 93 cycles and then steps it 3 LSB above. It
   missed that fire and fired two cycles late at tt and ff_hot (fire_errors
   2), and fired right at ss_cold with 0.68 LSB to spare (``signoff sim -j 1
   signoff/rioneuron.toml pattern_hold --corner C`` on commit f1e1256).

   A scratch leak deck split it: the analog part without its controller
   (benches/core_fixture.spice), five idle cycles at the reset level, a
   +60 LSB step and 13 idle cycles, run through ``signoff sim`` from a
   scratch configuration at ff_hot. As extracted it leaked 688 ppm a cycle,
   and with both drawn cells from their schematics 285 ppm. A DC sweep of
   ota_core's schematic alone gave 69.2, 74.0 and 72.3 dB at ff_hot, ss_cold
   and tt with the output at 0.85 V, so the carry over the gain (0.88/A)
   accounts for the schematic's figure, and C(N, vmem) of 1.19 fF against
   Caz's 3.15 pF for most of the rest. Both were mended, the coupling in the
   layout (note "Coupling of 1.19 fF from N to vmem" under Parasitics of the
   drawn charge core) and the gain as follows. At the operating point (ff_hot,
   out at 0.85 V) n1 saw 51 uS, of which 47 uS was the short input pair's
   output conductance. Each figure below is from the schematic.

   Attempt 1, a longer pair. At 360/0.5 um the gain rose to 81.8 dB at
   ff_hot, but the kit's pfet threshold at 0.5 um raised the pair's vsg by
   0.1 V and left the tail 36 mV below saturation at ss_cold, and pm_reset
   fell from 65.8 to 58.8 degrees at ff_hot (loop bench). Narrower pairs at
   0.5 um (160 to 240 um) kept 61.7 to 63.9 degrees but left the tail 52 to
   65 mV below saturation. Not kept.

   Attempt 2, cascodes on both pair drains with their gates on vss. 87.8 dB,
   but d1 sits at 0.85 to 0.91 V, one degenerated NMOS diode up, so the
   cascode on d1 was in triode at ff_hot, and its low pole took pm_reset to
   55.4 degrees. Not kept.

   Attempt 3, kept. A cascode on XM2's side alone (XMk2, 60/0.35 um, gate on
   vss, body on tail). d1 is a diode node whose resistance the pair does not
   set, so it needs none. The gain is 89.6, 94.1 and 92.8 dB at ff_hot,
   ss_cold and tt at 0.85 V, XMk2 keeps 0.2 V or more above saturation at
   every corner and output level, and the tail keeps 53 mV at ss_cold
   (66 mV before). The systematic offset moved from -5 to -11 mV to +5 to
   +8 mV, which the trim takes out. Removing n1's loss raised the reset
   sample on Caz by 2% at ff_hot, and sixteen_uv rose from 1413 to 1441 uV
   against the 1400 uV row, which the extracted core had met by 0.3%. The
   filters of the sink, return and tail lines sit far above what Caz removes,
   so the reset samples each filter's whole kT/C. Doubling those three
   capacitors gave 1420 uV, and with Cc 7% larger as well (two plates of
   30 x 28 um in place of one 40 um plate) 1405 uV, with settling 1.3 and
   2.7 ns longer than before the cascode at ff_hot and ss_cold (settle
   bench). Plates of 30 x 28.7 um would have given 1398 uV at 3.1 and 4.6 ns.

   With the amplifier from its schematic and the charge core as first drawn,
   the leak deck gave 376 ppm a cycle at ff_hot, and the hold pattern fired
   right with 1.40 and 1.58 LSB to spare at tt and ff_hot. With the shielded
   N switch as well it gave -7 ppm, the drift at 60 LSB within 0.002 LSB a
   cycle of the drift at the reset level, and the hold pattern fired right
   with 2.81, 2.57 and 2.20 LSB to spare at tt, ss_cold and ff_hot. With
   both cells extracted (``bash .ci/run`` on commit ec42a72) the model bench
   fits 27, 34 and 18 ppm at tt, ss_cold and ff_hot, and the hold pattern
   fires right with 2.80, 2.64 and 1.86 LSB to spare and a largest membrane
   error of 0.35, 0.03 and 0.57 LSB.

   With the leak gone a slower effect shows at ff_hot. Over 60 idle cycles
   after a reset the membrane's change a cycle rose from -0.003 to
   +0.011 LSB, while S rose by 1.1 uV a cycle with N held by the loop (a
   scratch deck of the analog part as the leak deck, with 60 idle cycles,
   both cells extracted, ff_hot). About 18 fA leaves N through the junctions
   of XMsn and XMdummy, which carry 8.7 um2 of diffusion on N (5.1 um2
   before their contacts were spaced for the shield). Caz then holds a
   little less charge in every cycle, S rises, and X carries the rise onto
   Cf, so the membrane gains about 2.4e-4 LSB times the square of the cycles
   since the last reset, 1.1 LSB after 95 cycles. At tt S rose by 0.12 uV a
   cycle, a tenth of that. A reset clears it. The main pattern, whose run is
   95 cycles long, ends 1.6 LSB above the ideal sum at ff_hot and keeps
   1.36 LSB from threshold at its closest compare, and the model, which has
   no such term, stays within 1.17 LSB of the transistors there (``bash
   .ci/run`` on commit ec42a72). No change was made for it.

Synapse and trim DAC
--------------------

Trim step before the reset switches opened
   The trim DAC's plates moved 0.40 ns after rst fell at ff_hot, before the
   integrator's reset switches were open. The delay inverter's PMOS is now
   0.42/4 um, which gives 1.36 ns at ff_hot and 2.64 ns at ss_cold.

Quarter unit for the half step
   A single Cu/4 square is below the kit's 1 um minimum MIM width and 9
   percent off at the capacitor corners, because the kit adds 0.15 um to each
   side. The half step is the difference of a 1.425 um square that steps down
   and a 1 um square that steps up, within 2.1 percent of Cu/4 by the kit's
   formula.

Half-step square moving on a change of cal
   The first half-step pair rested at different levels for cal = 0 and 1, so a
   change of cal outside reset would have moved a plate. Both squares now rest
   at the same level whatever cal is.

Synapse latch with no defined start
   The phase-1 latch on spike and mask keeps its state in a clocked keeper
   while phi1 is low, so before the first phase 1 it held whatever the
   operating point gave it. In a scratch deck of one synapse at tt with the
   mask low, the operating point put the latch on active, and a latch
   started that way (with .ic in the scratch deck) stayed active until phi1
   opened at 104 ns. In the whole neuron the operating point happened to
   give idle, but nothing in the circuit chose it.

   Fix: the mask's PMOS now pulls idle straight to vdd instead of through
   the clocked stack, and an NMOS on mask_n in series with the keeper's
   pull-down keeps the two from fighting. The controller asserts the mask
   from reset through calibration, so the mask sets the latch to idle
   whether or not phi1 is high. In the neuron the mask is high during the
   operating point and again from about 9 ns on, once rst_n has reset the
   controller. Synapses 0 and 7 sit at idle = 1.80 V and active = 0 V from
   t = 0 to the first phi1, and the figures did not move (error_lsb -0.444,
   drift_lsb +0.170, no fire errors, accumulate bench,
   ``signoff sim signoff/rioneuron.toml accumulate --corner tt``). The
   repair costs one transistor a synapse, 521 in the neuron.

Comparator and phase generator
------------------------------

Trip point 30 mV off in the whole neuron
   The reference reached the comparator through the transmission-gate mux
   with only its wiring on the comparator side, while vmem is held by the
   integrator. The StrongARM's kickback moved ref by 20 mV at the strobe, and
   the comparator missed a membrane 31 mV above vth. A 1 pF MIM capacitor on
   ref, close to the load that vmem presents, brought the trip offset at
   0.6 V to about -1 mV (scratch deck with the integrator at tt).

Input pair that barely conducted
   With L = 0.5 um for matching, the pfet threshold is 0.9 to 1.0 V at
   ss_cold, which leaves almost no gate drive above a 0.86 V input. The pair
   is 16/0.15 um.

Trip shift between 0.6 and 0.86 V
   The mismatch of the cross-coupled PMOS pair is divided by a gain that falls
   at low input levels and at ff_hot, and a 6 um pair had a shift sigma of 2.9
   mV. With a 16 um input pair and 6 um cross-coupled devices the shift sigma
   is 0.2 to 0.5 mV (20 seeds a corner, scratch runs).

Slow decision at ss_cold
   Wider devices pushed the decision towards 5 ns at ss_cold. Removing the
   reset switches on the intermediate nodes saved a charging phase, and the
   decision takes 3.96 ns.

Phase gaps too short
   The first cut had strobe only 0.36 ns after phi2e and a 0.16 ns gap
   between phi2 and phi1 at tt. Long devices in the phase-1 NAND and phase-2
   NOR slow the start of each phase but not its end, which gives gaps of 0.56
   ns or more at ff_hot.

Reset hazard measured against two strobes
   phi1r may start a reset only once the comparator has decided. The
   comparator bench timed the decision on its own two-inverter strobe and
   the phases bench timed phi1r from the phase generator's strobe, so no run
   saw the two together. The phases bench now finds the comparator's trip
   point by bisection on the first strobe, holds its membrane input 1 mV
   above it for the second cycle (q rises) and 1 mV below it for the third
   (q falls), and times both decisions and phi1r on the generator's strobe,
   which has the comparator as its load. The row comparator_before_reset
   asks for at least 1 ns between q and phi1r, both at 50%. phi1r takes
   0.85 ns (tt) to 1.08 ns (ss_cold) from 10% to 50%, and q takes under
   0.1 ns from 50% to 90%, so with 1 ns q is decided before phi1r has left
   its lowest 10%, well below the threshold of the reset gate's NMOS. The
   margin is 4.70, 4.18 and 4.17 ns at tt, ss_cold and ff_hot, with
   decisions of 1.07, 3.85 and 0.62 ns (phases bench,
   ``signoff sim signoff/rioneuron.toml phases --corner C``, the edge times
   from two extra measures in a copy of it). The rows comparator_decide and
   phases_reset_after_decision are kept as they were.

Layout of the integrator amplifier
----------------------------------

ota_core is drawn by layout/ota_core.tcl (``make layout``) and measures
160.8 x 303.7 um. Tables at the top of the script list the transistors, the
poly resistors, the MIM capacitors and the strips, bottom to top. A strip is
one row of fingers or resistor units, drawn by one or more calls of the kit's
generators, each call with its own guard ring. The script wires every finger
and resistor end to its net by straight metal2 tracks and one metal3 spine
for each net that leaves its strip. Nets that stay inside one strip, such as
the joints of a resistor drawn in units, get a local track and no spine.

Matching is drawn as follows. The input pair is a cross-quad of 15 um
fingers (AABBBBAA in runs of six, two rows) with dummies at both ends of each
row. XM2's cascode XMk2 has a strip of its own (twelve 5 um fingers at
L = 0.35 um) directly above the pair's two rows, with its body on tail like
the pair, so p2 stays on the pair's tracks, a short spine and one track in
the new strip, away from n1's spine. Devices with a common source share one call and take their fingers in
pairs: XM7 with its replica XMb11 (20 um fingers), the mirror family XMb3, XMb4, XMb5 and the tail XM5 (10 um),
and XMb1, XMb2 and XMb12 (5 um). Devices with different sources cannot share
diffusion, so their calls sit side by side in one strip: XM3 and XM4 as
ABBA in 10 um fingers, the Ahuja sink between its replicas XMb6 and XMb9
(4.75 um, all L = 2 um), XMret around XMb8 (5.5 um) and XMc around XMb7
(4.8 um). The nine 1 um resistor units of the sink and its replicas lie in
one row, interleaved with XRsink in the middle, and XR3 and XR4 lie side by
side. The filter resistors are drawn as 15 um units in series (two for
XRn, XRr, XRc and XRt, three for XRb7), and XRo as one 8 um unit. XCn, XCr
and XCt take two 20 um fingers each, XCr and XCt in strips of their own so
that no capacitor strip grows wider than XCn's. Cc is two 30 x 28 um MIM
capacitors side by side at the bottom right, within the generator's 30 um.
Each of Cc's nets has one metal4 track above the pair of plates for the top
plates and one below for the bottom plates, so a plate drawn the wrong way
round still lands on its own nets and LVS reports it, where joining the two
top plates directly would have shorted xc to out.

The estimated wire loads are gone from the schematic and every bench
simulates the extracted netlist. Most of its wiring capacitance is in long
spines and lies on the supplies and bias lines. On the signal nodes the
largest terms of the first drawing were 142 fF from xc to out along Cc's
wiring (4% of Cc), 61 and 55 fF from tail to n1 and d1, and 15 fF from n1
to xc. With XMk2 drawn, the 62 fF of XM2's drain fingers to tail loads p2
instead of n1 (0.8 fF from n1 to tail), p2 has 9 fF to n1, mostly inside
XMk2, and xc has 153 fF to out along the two plates. The extracted netlist has one transistor a finger, so the finger
count sets the simulation time of every whole-neuron bench. The pair was
first drawn in 6.25 um fingers and XM7 in 10 um ones, 283 transistors in
all, and a whole ``bash .ci/run`` took 33.5 minutes on 8 cores. Fingers of
15 um for the pair (which is 360 um wide, for whole fingers) and 20 um for
XM7 and XMb11 give 197 transistors, 212 with XMk2, and the merged
extraction that the neuron's benches simulate holds 27 devices. The figures
below are from the extracted core and from its schematic without wire loads,
both with the charge core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted layout
     - Schematic
   * - DC gain (ota_dc, gain_db)
     - ff_hot
     - 84.5 dB
     - 85.4 dB
   * - Reset phase margin (loop, pm_reset_deg)
     - ss_cold
     - 66.8 deg
     - 67.4 deg
   * - Reset phase margin (loop, pm_reset_deg)
     - ff_hot
     - 63.9 deg
     - 64.5 deg
   * - Reset sample on Caz (noise, caz_sample_uv)
     - ff_hot
     - 89.9 uV
     - 91.3 uV
   * - Settling (settle, settle_ns)
     - ss_cold
     - 73.1 ns
     - 72.5 ns

The extracted figures are from ``bash .ci/run`` on commit ec42a72, and the
schematic ones from ``signoff sim`` of the same benches with a scratch copy of
the neuron's configuration that takes ota_core from its schematic. The DC gain
row of ``signoff run signoff/ota_core.toml`` gives 88.9, 90.8 and 84.5 dB at
tt, ss_cold and ff_hot in the same CI run. The 16-cycle noise estimate is
1.39 mV at ff_hot (noise bench) against 1.4 mV.

.. figure:: ota_core_layout.png
   :width: 60%

   ota_core as drawn (160.8 x 303.7 um), rendered by ``make layout-png``.
   From the bottom: the output stage, the Ahuja cascode, the Ahuja sink and
   its resistor units, the mirror load, the cross-quad input pair, XM2's
   cascode, the Ahuja return, the current mirrors, then the filter resistors
   and the MOS filter capacitors. Cc's two plates are at the bottom right and
   the spines are on the left.

The notes below are failures met while the layout was drawn, in the order
they were found.

Gates open and the pair's drains on the tail
   The first extraction (``signoff extract signoff/ota_core.toml
   ota_core``) reported inp and inn shorted. In the netlist every gate sat
   on a net of its own and the pair's drains were joined to the tail. Magic's
   getcell lines up the generator's fixed box, which is the guard ring's
   outer edge, with the cursor box, while the script had measured each cell
   by its drawing, whose well reaches 0.265 um further out. Every wire was
   therefore drawn 0.265 um beside its device, so the gate stubs missed their
   pads and the drain vias of the pair (0.54 um stripe pitch) touched the
   tail stripes next to them. The script now moves each placed cell until its
   drawn corner lies on the box corner and reads back where it landed, and
   the match passes.

Offset of 19 mV from the fingers of the Ahuja return
   XMret was first drawn as four fingers of 9.625 um, which Magic rounds to
   9.63 um, while the mirror it is set against (XMb4) has 5 um fingers. The
   extracted core then needed 0.617 V at inn to put out at 0.85 V against
   0.598 V on the schematic (ota_dc bench at ff_hot, ``signoff sim
   signoff/rioneuron.toml ota_dc --corner ff_hot``, with and without
   ``--schematic``). The pfet threshold still moves with width at 5 to 10
   um, so the return no longer matched its sink. Seven fingers of 5.5 um
   give 0.602 V. The script now refuses a finger width that is not a
   multiple of 0.01 um, because the generator centres each finger on the
   5 nm grid.

Resistor units of the sink replicas left open
   The first extraction of the redrawn core (``signoff extract
   signoff/ota_core.toml ota_core``) found 17 resistors against 11 in the
   schematic, with the ends of the XRb6 and XRb9 units on nets of their
   own. The script put the first node of every unit at the bottom of its
   row. XRb6a to XRb6d are four resistors of one unit each in series, so
   each joint fell at the top of one unit and the bottom of the next, and a
   local track serves one side only. A unit now puts its first node on the
   side where that node already is, and the match passes.

Filter resistors 0.16 um short
   The same extraction listed the filter units as l = 14.84 um and the sink
   units as 0.84 um. The kit's generator takes the schematic length and
   subtracts the 0.16 um that extraction adds back at the contacts, and the
   script had subtracted it once more. LVS does not compare resistor
   bodies, so only the netlist showed it. The script now passes the
   schematic length.

Filter resistors drawn in units
   Magic extracts every 0.35 um unit as sky130_fd_pr__res_high_po_0p35,
   which the kit defines as sky130_fd_pr__res_high_po at w = 0.35, so a unit
   simulates exactly as in the schematic (1.96 kohm for l = 1 um either
   way, scratch deck at tt). A long resistor drawn as 15 um units in series
   has a contact head for each unit and comes out 3 to 4% above the single
   resistor of the schematic: 31.8 against 30.8 kohm for XRn, XRr, XRc and
   XRt, and 47.7 against 45.7 kohm for XRb7. The filter corners move by the
   same amount and xc sits about 20 mV higher on the extracted core. Every
   unit of a matched group is drawn alike, so the sink and mirror ratios
   hold. The extracted figures above include this.

Gate pads of XM2's cascode below metal1's minimum area
   At L = 0.35 um the kit's generator draws a gate pad at both ends of every
   finger, and each pad alone is below metal1's minimum area, which gave 12
   KLayout and 36 Magic DRC errors on XMk2. Fingers from 0.26 to 0.5 um long
   now have their gates wired at both ends. XMk2 is the only device in that
   range.

Parasitics of the drawn charge core
-----------------------------------

The figures here come from the extracted layout of charge_core, through the
parasitics bench (``signoff sim signoff/charge_core.toml parasitics --corner
C`` and ``make parasitics``, tabled in doc/parasitics.rst) unless a note says
a scratch extraction. A scratch extraction ran ``make layout`` and ``signoff
extract signoff/charge_core.toml charge_core`` with the change named, and the
bench's figure code on that netlist with the bench's lone-unit and model
values. Where the change leaves plates unconnected, so that the layout no
longer matches the schematic, Magic extracted the GDS directly with
signoff's settings (no resistance, no threshold). Drift figures come from the
neuron's accumulate bench (``signoff sim signoff/rioneuron.toml accumulate
--corner C``). A scratch configuration is a copy of the neuron's
configuration under /tmp whose ``extracted =`` key points at an edited copy of
the extracted charge core.

.. figure:: charge_core_layout.png
   :width: 100%

   charge_core as drawn (626.7 x 159.8 um), rendered by ``make layout-png``.
   The cell row runs along the bottom (the integrator network on the left,
   then the trim DAC and the eight synapses) under the channel tracks. Above
   them, left to right: Caz, the risers of N, S and X, the synapse and Cf
   array with the X bus under it, and the trim DAC.

The synapse and Cf array has 20 columns of 17 units at a 4 um pitch. The
eight synapse columns sit together in the middle with five Cf columns on
each side, and a column of dummies closes each side. The first and last row
of every column are dummies too. Every dummy is shorted on vss, and a dummy
in the first or last row ties its top plate down with a mimcc on its left
only, so that a column's strip can pass over it. A column's four lines run in
metal1 under its own bottom plates, and a unit's via2 and a metal2 jog across
all four lines sit under the plate's top tab (0.65 um past the MIM). A
grounded metal2 line fills each gap between rows, from just inside the tab's
edge to under the next plate, and a grounded metal2 sheet covers the lines
from the array down past the X bus. The lines are then covered everywhere by
metal3 or grounded metal2, and no top plate sees them. The tab has to reach
past the edge of that metal2, and the kit keeps any other metal3 1.34 um from
a MIM (capm.11), so the 0.65 um tab sets the 4 um pitch, which Caz and the
trim DAC share (3.8 um in the first drawing). X leaves the synapse columns
downwards to its bus under the array, and S leaves the Cf columns and the
trim DAC upwards to a bus over the arrays.

Plate-to-plate capacitance of the MIM units
   Magic's extraction puts a capacitor between the two plates of every MIM
   unit, on top of the unit itself: 0.398 fF for a lone 2 um unit as our
   arrays draw it (layout/mim_unit.tcl), 0.191, 0.206 and 0.100 fF for the
   trim DAC's 1.37, 1.425 and 1 um squares, and 141.6 fF beside Cc's
   3.224 pF in ota_core (``signoff extract signoff/ota_core.toml ota_core``).
   The 2 um figure was 0.389 fF before the unit's top tab grew from 0.45 to
   0.65 um. The kit's Magic technology file (sky130A, extract section) lists
   the cap1 plane, which holds the MIM layer, after every metal in its
   planeorder, with a comment that the MIM layers were put out of order on
   purpose. The default capacitance rules take the shielding planes from that
   order, so nothing lies between metal3 and metal4, and metal4 over metal3
   counts its overlap rule of 84.03 aF/um2 and its edge rules of 70.52 and
   42.64 aF/um even where the MIM's top plate lies between them. Cc shows it
   plainly: the area rule over its 1600 um2 alone gives 134 fF of the
   141.6 fF.

   That capacitance is not there. The SkyWater PDK documentation (Device
   Details, MiM capacitors) describes the device as a thin dielectric over
   metal3 with a thin conductor on top, which is the top plate, joined to
   metal4 by the mimcc vias. Wherever our metal4 lies inside the MIM area
   (it is inset 0.195 um from the MIM edge), the top plate at its own
   potential sits between it and metal3, and the field between the plates is
   the one the kit's model already holds. The model used by signoff's
   header (the kit's continuous SPICE models, MIM capacitor section) gives
   C = Ca (w + dw)(l + dw), with Ca = 2.0 fF/um2 and dw = 0.15 um at tt, and
   dw carries the fringe at the edges (9.245 fF for a 2 um unit, of which
   1.245 fF is fringe). The other form of the kit's model, with camimc
   2.0 fF/um2 and cpmimc 0.19 fF/um, does the same with a perimeter term.
   The extracted plate-to-plate figure is therefore counted twice, by 4.3%
   on a 2 um unit at tt, 4.1% on the trim squares of 1.37 and 1.425 um,
   3.8% on the 1 um square and 4.4% on Cc. The row mim_plate_to_plate in
   signoff/pending records it as a limitation of the tool.

   Every extracted simulation carries these extra plates, and the
   consequence is small. Each 2 um unit is drawn by the same procedure, so
   each carries the same 0.398 fF and the ratios between synapse units and
   Cf are untouched by it. The trim steps read 0.2 to 0.6% small against
   Cf, which the start-up search takes out. Cc 4.4% high makes the extracted
   loop slightly slower than the real one. The parasitics bench takes the
   lone unit's figure off every unit between the same two nets before it
   forms any figure, and adds what remains to the model value at the corner.

Units at the ends of a column
   To see whether every ratioed unit has the same surroundings, a scratch
   extraction left the bottom plate of every synapse and Cf unit
   unconnected, so each unit's plate-to-plate figure stood on its own net.
   In the first drawing the 234 units inside the columns all gave 0.529 fF
   and the 36 units in the first and last rows gave 0.634 fF. The dummy row
   beyond them had its bottom plate on the column's top-plate net (a shorted
   dummy), so an end unit's bottom plate saw 0.105 fF more of its own
   top-plate net beside it, through the metal3 sidewall across the gap
   between rows. Rows 0 and 14 are bit 3 in a synapse column and Cf in a Cf
   column, so bit 3 got 0.026 fF more a unit from it and Cf 0.014 fF.

   The dummy rows are now shorted on vss, so the plate beside an end unit
   is quiet, as the plate of the next unit is for an inner one. In the same
   scratch extraction of the array as drawn now, an inner unit carries
   0.158 fF to X and S beyond the lone unit, a unit in the first row 0.001 fF
   less and one in the last row 0.005 fF less, because the dummy above it
   has no live top plate to fringe onto its tab. A unit beside a dummy column
   carries 0.006 fF less for the same reason. Synapse columns and Cf columns
   have the same ends, so bit 3 and Cf lose the same share to them.

Cf 0.4% above 150 units
   The cf_units row read 150.60 at tt, 150.50 at ss_cold and 150.74 at
   ff_hot against 150 within 0.1%, with a worst bit gain error of 0.72%
   (bit 2 at tt). Each Cf unit carried 0.192 fF beyond the lone unit and
   X's 3.72 fF to vmem added 0.025 fF a Cf unit, because X sits on S while a
   packet moves. The synapse units carried 0.149 to 0.155 fF, and bit 3
   0.202 fF. The causes were the metal1 lines in the channels between
   columns, which coupled to the top plates beside them (bit 3's and Cf's
   lines nearest) and took X to vmem through the Cf columns' lines, and the
   end units above.

   - Grounded metal4 between the columns 0.3 um wide instead of 0.5 um:
     150.62 units, bit gain error 0.68% (scratch extraction, tt).
   - A grounded metal1 line in the place nearest each column, the plate and
     vmem lines one place further out: 150.74 units, bit gain error 0.68%,
     because X to vmem grew to 5.0 fF (scratch extraction, tt).
   - The array redrawn as described above, with the lines under the plates,
     the grounded metal2 over the gaps and the dummy rows on vss: 150.20,
     150.17 and 150.25 units at tt, ss_cold and ff_hot, bit gain error 0.19%
     at tt (scratch extraction). Every bit now carries 0.163 fF a unit, and
     X to vmem is 0.26 fF. What was left was 1.84 fF between S and vmem
     outside the array, where the network cell's tracks for s and vmem ran
     side by side under its switch strip.
   - The network cell's tracks in the order n, s, vreset, vmem, vss, x, so
     that a quiet track lies between s and vmem and beside x: 150.03, 150.02
     and 150.03 units with a worst bit gain error of 0.07% at tt, 0.06% at
     ss_cold and 0.09% at ff_hot (parasitics bench). The row is met.

   The charge core's packets bench gives a worst bit error of 0.0075,
   0.0070 and 0.0082 LSB at tt, ss_cold and ff_hot (``signoff sim
   signoff/charge_core.toml charge_packets --corner C``) against 0.05 LSB.

Wiring on X of 131 fF
   The x_wiring row read 11.8% at tt, 9.7% at ss_cold and 14.5% at ff_hot
   against 10%: 131 fF beside 120 units of 9.245, 11.24 and 7.517 fF. X to
   vss was 98 fF of it, of which 57 fF was the grounded metal4 between the
   columns. A scratch extraction with X's riser cut from its bus showed
   24 fF more in the riser alone: it ran 141 um from the bottom of the
   network cell to the X bus over the array, between grounded neighbours.

   - Grounded metal4 between the columns 0.3 um wide: 11.5% at tt (scratch
     extraction).
   - No grounded metal4 between the columns: 109 fF, 9.8% at tt, 12.1% at
     ff_hot (scratch extraction), because X to S grew from 5.7 to 35 fF and
     X to vmem from 3.7 to 7.2 fF.
   - The array redrawn with the synapse columns together, so that X faces S
     on two sides of its block instead of sixteen, the lines under the
     plates and no metal4 between the columns: 82.7 fF, 7.5% at tt and 9.2%
     at ff_hot (scratch extraction).
   - The X bus under the array and S over it, with x as the network's last
     riser right of s, so neither bus crosses the other's riser: X's riser
     ends 65 um lower, 75.4 fF and 8.4% at ff_hot (scratch extraction).
   - The strips 0.3 um wide instead of 0.4 um: 74.4 fF, which is 6.70%,
     5.51% and 8.24% at tt, ss_cold and ff_hot (parasitics bench). The row
     is met.

   Of the 74.4 fF, 27 fF is the top plates' fringe to the substrate that a
   lone unit has as well, 19 fF is the plates' own surroundings beyond the
   lone figure, 4.4 fF is X to S, and 22 fF is X to vss along the riser,
   X's tracks in the network cell, the bus and the strips.

Idle drift on the extracted core
   With the array redrawn and XMx1 at 4 um, the idle drift on the extracted
   core was -0.0164, -0.0060 and -0.0228 LSB a cycle at tt, ss_cold and
   ff_hot against 0.015 (accumulate bench), and +0.0036 at tt on the
   schematic (``--schematic``). The first drawing had given -0.0150, -0.0054
   and -0.0199. The membrane fell by the same step in every idle cycle
   (-66 uV at tt, -85 to -100 uV at ff_hot), so the cause had to be a charge
   left on S every cycle. A scratch configuration at tt took a chosen group
   of capacitors out of the extracted netlist at a time. On the first
   drawing, every coupling between two signal nets replaced by the same
   capacitance from each net to vss had given +0.0007 LSB a cycle. On the
   drawing as it is now:

   .. list-table::
      :header-rows: 1

      * - Extracted charge core at tt
        - Drift (LSB a cycle)
      * - as drawn
        - -0.0164
      * - ota_core from its schematic
        - -0.0168
      * - every capacitor from X to a net other than a synapse plate (55.6 fF)
        - -0.0159
      * - every capacitor on the network cell's own nets (116 fF)
        - -0.0017
      * - of those, only the ones onto x, s, n, vmem and vreset (2.0 fF)
        - -0.0132
      * - of those, only the rest: loads and crosstalk of the gate lines
          (114 fF)
        - -0.0060
      * - only the gate lines onto N (0.57 fF)
        - -0.0115

   The wiring on X plays no part. The drift comes from the network cell's
   gate lines (gx1, gx2, gn, gd, gs and the phase buffers' outputs), whose
   spines run side by side over the cell's full height: their loads and
   their couplings to each other (6.5 fF from gx1 to gx2) slow the X
   switches' edges, which moves the share of each switch's channel charge
   that stays on X, and their couplings onto N move what Caz stores at a
   reset. The schematic balance of XMx1 against XMx2 no longer held. XMx1 was
   made 4.15 um in a scratch copy of the schematic and the extracted netlist
   (+0.0016 at tt), and then 4.12 um in the schematic and the layout alike:
   -0.0015, +0.0049 and -0.0027 LSB a cycle at tt, ss_cold and ff_hot
   (accumulate bench), with accumulate16 at -0.74, -0.58 and -0.98 LSB
   against -1.14, -0.90 and -1.49 in the first drawing. A
   0.12 um step of XMx1 moves the drift by about 0.014 LSB a cycle at tt, so
   the balance still rests on the switches' matching, as it did on the
   schematic. The neuron's packets bench gives a worst bit error of 0.038 LSB
   at tt (``signoff sim signoff/rioneuron.toml packets --corner tt``).

   The schematic has none of the gate wiring, so on the schematic alone
   (``--schematic``) the same XMx1 drifts +0.0188 and +0.0201 LSB a cycle at
   tt and ss_cold, outside the row. Every sign-off bench simulates the
   extracted core. Shorter gate spines in the network cell would bring the
   two closer together, and that has not been tried.

Coupling of 1.19 fF from N to vmem
   Once the reset opens, N floats, and any capacitance between N and vmem
   puts C(N, vmem)/Caz of every membrane step onto S, which X carries onto
   Cf in every cycle as a leak (see the note on the leak under Integrator).
   The extracted core had 1.19 fF, about half of the membrane's leak of
   690 ppm a cycle at ff_hot. The network cell extracted alone with Magic
   held 1.18 fF of it. 0.83 fF was XMsn itself, whose drain and source
   contact stripes sat 0.27 um apart over its 5 um width (0.33 fF in li1,
   about 0.5 fF in the metal1 on them), so even without metal1 the device
   alone was over budget. The other 0.36 fF was wiring: the n and vmem stubs
   ran side by side under the device, the n stub crossed the vmem track and
   the vmem spine crossed the n track. Moving the contacts apart without a
   shield left 0.32 fF, because Magic couples an edge only to the nearest
   facing edge, and a grounded line between them blocks it.

   XMsn is now drawn with its contacts 0.35 um from the gate and a grounded
   li1 and metal1 line over the gate between them, tied to its guard ring,
   and it is flipped so that vmem faces the spines. vmem leaves upwards to
   its own track above the strip, and its spine starts there, so nothing on
   vmem comes near n's stubs, track or spine. With XMsn shielded alone the
   idle drift moved from -0.0016 to -0.0130 LSB a cycle at tt and from
   +0.0049 to -0.0032 at ss_cold (accumulate bench), because the shield had
   taken 0.072 fF of gn's coupling off N, and that coupling sets part of the
   charge the reset leaves on N. XMdummy is drawn the same way, which takes
   0.078 fF of gd's coupling off N and restores the balance. C(N, vmem) is
   now 0.0019 fF (parasitics bench, row n_vmem_coupling at 0.05 fF), no
   other charge_core row is worse, and charge_packet_error fell from 0.0075,
   0.0070 and 0.0082 LSB to 0.0026, 0.0026 and 0.0053 LSB at tt, ss_cold
   and ff_hot. With the amplifier as it was then, the accumulate bench gave
   an idle drift of -0.0032, +0.0044 and -0.0043 LSB a cycle and
   accumulate16 of -0.31, -0.21 and -0.45 LSB. Any later redraw of XMsn
   needs the dummy redrawn alike, because the drift rests on gn's and gd's
   couplings onto N matching.

Figures not met yet
-------------------

These figures miss a stretch row. Each is listed in signoff/pending.

Threshold error within half an LSB (stretch)
   With the charge core extracted, the trim bench gives -0.4375 to
   +0.0625 LSB over the 20 samples at ss_cold and -0.8125 to +0.0625 LSB at
   ff_hot, where sample 5 alone lies outside 0.5 LSB (``bash .ci/run`` on
   commit 81f6060). The row at 1 LSB is met. On the schematic charge core
   the worst sample had been ss_cold sample 1 at -0.5625 LSB. With XM2's
   cascode and the shielded N switch the bench gives -0.1875 to
   +0.3125 LSB at ss_cold and -0.5625 to +0.3125 LSB at ff_hot, where
   samples 5 and 17 lie outside (``bash .ci/run`` on commit ec42a72).

   Attempt 1, on the first drawing of the charge core with XMx1 at 4 um
   (``signoff sim -j 1 signoff/rioneuron.toml trim --corner C``, 20 samples
   at ss_cold and ff_hot): the vth-side NMOS of the reference mux widened to
   4 um, so that the reference follows vth at ss_cold, and phi1 started only
   after the comparator has decided. It gave -0.5625 to -0.0625 LSB at
   ss_cold and -0.6875 to -0.0625 LSB at ff_hot, against -0.0625 to +0.0625
   and -0.8125 to -0.0625 LSB on the same drawing without it, so ff_hot
   sample 5 moved in but ss_cold sample 5 moved out. It was not kept.

Settling within 40 ns (stretch)
   The settle bench gives 64.4 ns at tt, 66.0 ns at ss_cold and 66.1 ns at
   ff_hot for the 480 mV step on the extracted ota_core (``bash .ci/run`` on
   commit 76e1b3b), which meets the 80 ns row but not the 40 ns stretch.
   With the charge core extracted as well, its loads give 68.6, 70.4 and
   71.1 ns (``bash .ci/run`` on commit 81f6060). With XM2's cascode and Cc
   at 3.4 pF they are 70.1, 73.1 and 71.9 ns, the integrate loop crosses
   unity at 15.9 to 16.8 MHz, a time constant near 9.7 ns, and the slew rate
   is 31 V/us at ss_cold (``bash .ci/run`` on commit ec42a72). The larger
   Cc that the reset sample needs took the first cut's 54 to 60 ns to these
   figures.
   The stretch needs about twice the integrate bandwidth, which at the same
   Cc means twice the first-stage current and a second pole twice as far
   out. No attempt has been made yet.

Benches
-------

Compensation fault that no longer reached the simulation
   The planted Miller fault patched spice/ota.spice, which the neuron's
   configuration no longer simulates once ota_core is drawn, and its
   context no longer matched the new amplifier, so the faults check of
   ``bash .ci/run`` on commit b565106 failed with a patch error. The patch
   now moves Cc's top plate from xc to n1 in the schematic and in
   layout/ota_core.tcl alike, and the fault rebuilds the layout. The
   patched core gives a reset margin of 23 to 29 degrees at the three
   corners (the patched copy's run in ``signoff run signoff/rioneuron.toml
   --only faults``), and the faults check of ``bash .ci/run`` passes.

Accumulation bench threshold
   The 16 cycles of +7 LSB reach 112 LSB, so vth must sit above 1.06 V while
   they run. At 1.31 V, where the first version of the bench put it, the
   PMOS-input comparator has almost no gate drive at ss_cold. The bench holds
   vth at 1.1 V while the membrane sums and drops it to 0.856 V before the
   compare of the 1.33 V membrane. The ideal fires are the same for either
   level, because the membrane is reset after that fire.

Loop bench railed in integrate and hold
   N and S have no DC path in those phases, so gmin pulled N to 0.05 V. The
   bench now holds their charge with 1 Gohm resistors (a corner near 200 Hz,
   below the sweep), noiseless in the noise bench.

Settling read from the wrong start level
   phi2e closes just before phi2, so vmem has already moved at the phi2 edge.
   The settle post script reads the start level 2 ns earlier.

Packet charge from integrated source currents
   Integrating a source current with ``meas integ`` gave 1 to 2 percent errors
   on small packets, because of first-order steps at breakpoints. The block
   checks read charge from a current-controlled source into a capacitor
   instead, over windows that end when phi2e opens.

Phases bench on an ideal supply
   The phases bench fed the phase generator and the comparator straight from
   the source, while the whole-neuron benches go through 0.5 ohm and 1 nF of
   decoupling. That supply is now benches/supply.spice, included by the
   whole-neuron fixture and by the phases bench. The phase rows moved by
   0.3 ps or less at tt, ss_cold and ff_hot.

Duplicate subcircuit definitions
   Every deck that reached ota_core.spice or trimdac.spice logged
   "redefinition of .subckt" for bias and ota (loop, ota_dc, settle, noise
   and the whole-neuron benches) and for trimdac_half, trimdac_half4 and
   trimdac_half16 (the whole-neuron benches). signoff drops a deck's own
   copy of a listed cell, but not the other subcircuits in the same file,
   and ngspice kept the netlist's copy and ignored the deck's. No deck or
   subcircuit file includes a listed cell now, because every run gets them
   with its netlist. The neuron top includes only the integrator, and the
   integrator no longer includes ota_core. The tt logs of loop, ota_dc,
   settle, noise, power, comparator, phases and accumulate hold no warning,
   and their figures are unchanged. The trim bench already left out the
   listed cells when it inlined the neuron.

Python requirements on a fresh clone
   The README's two commands depended on a pip step in the CI script, so on
   a fresh clone the post scripts and tests could fail on a missing package
   (scipy, which two tests import, was missing on this machine). make now
   installs requirements.txt once per build tree, records it in
   build/requirements.stamp, and keeps no pip cache, so an empty HOME works.

Whole-neuron decks slowed by ota_core's fingers
   Magic extracts each finger as a device, so the extracted ota_core holds
   197 transistors against the schematic's 25 and made a whole-neuron deck
   about 1.8 times slower than its schematic. make layout now merges
   Magic's flat extraction (``signoff extract signoff/ota_core.toml
   ota_core``) with rioneuron/merge_fingers.py, which joins the fingers that
   share gate, bulk, length, width and their two diffusion nets into one
   device of the summed width with nf set to their count, so the model still
   sees the drawn finger (26 devices, the input pair's dummies among them).
   Each net keeps its fingers' junction area and
   perimeter, and every capacitor and resistor is copied. The neuron's
   configuration simulates this netlist through its extracted key, and
   ota_core's own configuration keeps Magic's. A merged device has one
   mismatch draw of its whole area (the kit's mismatch scales with
   1/sqrt(l w)), which is what its fingers average to. Against Magic's flat
   netlist, run side by side with ``signoff sim``:

   - packets at tt: worst bit error 0.0537 against 0.0534 LSB, reset offset
     -7.934 against -7.933 mV, 45 s against 63 s;
   - loop at tt: pm_integrate 90.147 against 90.149, pm_hold 89.003 against
     89.005 and pm_reset 65.465 against 65.461 degrees;
   - trim at ss_cold over 20 samples: offset before trim 5.53 mV sigma
     against 5.27 mV, where the sampling error of a sigma of 20 is about
     0.85 mV, and every threshold error within 0.19 LSB.

   A first merge without nf gave the input pair one 360 um device, whose
   narrow-width terms differ from a 15 um finger's, and moved the reset
   offset by 1.8 mV at tt.

Controller and model
--------------------

A short rst_n pulse that left the first trial unreset
   The controller judged its first trial (code 32) on the decision made
   just after the second edge following the release of rst_n, and that
   decision reads the reset made while rst_n was low. A pulse from 120 to
   180 ns after an edge covers no edge and comes after the cycle's reset
   decision, so no reset was made, the compare read the membrane left from
   operation (0.882 V against 0.600 V for code 32), and with an offset of
   +11 mV the search ended on code 31 instead of 37. The logic bench counted
   5 errors in that case (``signoff sim signoff/rioneuron.toml logic --corner
   tt``, model). rst_n now clears the controller at once and is released
   through two flops, so the integrator is held in reset over at least one
   whole cycle at code 32 before the first trial is compared, and the release
   is timed on clk. The benches release rst_n 50 ns into the run, before the
   first edge, so the search still starts at the third edge and ready at
   edge 14. The logic bench gives 0 errors in 28,740 checks, and the flow's
   hold slack went from 0.21 to 0.09 ns on the new flop-to-flop path, 0.20 ns
   with the flow's hold margin raised to 0.2 ns (``make flow``).

Search begun while the integrator recovers from the supply ramp
   Every bench started with the supply at its level from the operating
   point, and the datasheet named no wait between the supply and the
   release of rst_n. The trim_power and trim_return benches ramp the supply
   from 0 V in 20 ns, and trim_return then takes it down for 400 ns and back,
   with ibias, vreset and vth on sources of their own. Released 130 ns after
   the supply is up, the nominal part at ss_cold ended its search on code 32
   against the 29 of a steady supply, both at power-up and after the return,
   and fired at +1.69 LSB against 1; at ff_hot it ended on code 31 at
   power-up (+0.19 LSB) and on 32 after the return (+0.44 LSB), against 31
   (``signoff sim`` of both benches from a scratch configuration with the
   wait as a variable, both drawn cells extracted). Over mismatch samples 1
   to 15 at ss_cold at power-up, sample 15, whose search ends on code 35
   with a 1 us wait, ended on code 31 at -2.06 LSB, sample 12 (code 34) on
   31 at -1.56 LSB, and the other 13 within 1 LSB.

   The MSB trial is compared 0.68 us after the supply is up with a 130 ns
   wait. A scratch deck of the return bench's analog part held in reset
   after the ramp read the membrane at each compare instant against its
   settled level: at ss_cold -46.6 mV at 0.68 us, +7.2 mV at 0.88 us,
   +2.5 mV at 1.08 us, +1.3 mV at 1.28 us and +0.7 mV at 1.48 us, and at
   ff_hot +10.0 mV at 0.68 us and within 0.8 mV from 0.88 us on. The
   integrator comes back to its level over about seven cycles, because S
   recovers by about half of what is left in each reset. So the search
   judged its MSB on the recovery, which any part whose code lies within the
   error of 32 follows to the wrong side.

   The first trial is compared 0.4 to 0.6 us after the release, as the release
   waits for the next edge and two flops. The datasheet now asks for rst_n to
   be released at least 1 us after the supply reaches its level, at power-up
   and after any dip, which puts the first trial 1.4 us or more after the
   supply is up, where the membrane is within about 1 mV (half a trim step) of
   its level at ss_cold. A 530 ns wait also ended on code 29 on the nominal
   part at ss_cold, judging its first trial at 1.08 us (+2.5 mV), but with the
   clock in another phase it judges it from 0.93 us on, where the recovery is
   up to about 6 mV, three trim steps. With the 1 us wait the nominal part
   ends on code 29 at ss_cold and 31 at ff_hot at power-up and after the
   return, at +0.19 LSB each, and over 20 mismatch samples at power-up the
   threshold error is -0.19 to +0.19 LSB at ss_cold (codes 23 to 35) and -0.56
   to +0.31 LSB at ff_hot (codes 24 to 38), against -0.19 to +0.31 and -0.56
   to +0.31 LSB with a steady supply (trim bench, ``bash .ci/run`` on commit
   ec42a72). The rows threshold_error_power_up and threshold_error_return hold
   it on the nominal part at ss_cold and ff_hot, and the fault
   rst_n_released_early puts the wait back to 130 ns. The mismatch samples
   stay out of CI, at about three hours of bench time for 20 samples at two
   corners.

Model parameters that were never loaded
   The model read its parameter names into a string and matched them in a
   case statement. Icarus compares a string in a case as a zero-width
   vector, so no name matched, vvp printed "operand width mismatch" and
   carried on, and the model ran with its ideal defaults (membrane on exact
   4 mV steps). The names are now matched in an if chain, an unknown name is
   fatal, and the model bench and the spike-train runner fail on any error
   line from vvp, not only on a fatal one.

Leak seven times too large from a residue read across phases
   The first extraction took the settling residue as the membrane late in
   phase 1 minus the compare value after a +105 LSB step. The membrane sits
   about 0.3 LSB higher in hold than at the end of phase 2 (charge of the X
   switches, returned at every phase), so this read 2331 ppm. Corrected with
   that residue, the leak fit gave 1369 ppm and every one-bit packet came out
   0.04 to 0.09 LSB short, which looked like an offset per active synapse.
   The residue is now the difference of the two idle cycles after the step,
   both read at compare instants (-225 ppm), and the leak is 253 ppm, the
   one-bit packets within 0.01 LSB of 1, 2, 4 and 8 and the offsets below
   0.005 LSB (characterisation deck of the model bench at ss_cold, scratch
   run).

Model search one code off at ss_cold
   The first model bench at ss_cold ended its search on code 34 against the
   transistors' 35 (max_error_lsb 0.55, ``signoff sim signoff/rioneuron.toml
   model --corner ss_cold``). The trim DAC adds its half step only in
   operation, and the model took the reset level measured in operation for
   the search too, so its calibration compares read 1 mV high. The
   characterisation now reads one reset in calibration, the model leaves the
   half step out while cal is high, and the codes agree at all three corners
   (36, 35 and 38 in the CI run of 4f2d6f6).

Logic bench unaware of the half step
   Once the model left the half step out in calibration, the logic bench
   still expected each trial's membrane at the full reset level and counted
   991 errors in the CI run of 88358ba. Its search checks now use the
   calibration level, and it counts 0 errors in 28,745 checks.

Drift of -0.17 LSB in the packets bench
   The packets bench first took the drift from two idle cycles after two
   resets. The first resets after the operating point, where the membrane
   sits at the rail, still settle by tenths of an LSB (-2.71, -2.08, -1.97,
   -1.94 LSB at compares 1 to 4 at ss_cold), so the drift read -0.17 LSB a
   cycle at tt and moved every packet by 0.05 LSB. Five resets now come
   first.

CI of 35.7 minutes with the model bench
   The first whole run with the model bench took 35.7 minutes on 8 cores
   (``bash .ci/run`` on a clean clone of 88358ba). signoff starts the benches
   in the order of the specification's rows, so the model bench, whose row
   follows the 40 trim samples, started after 20 minutes and its 117-cycle
   transistor pattern ran on three cores alone for its last 8 minutes. Two
   changes cut the simulated work. Every whole-neuron deck let its time step
   grow to 2 ns between edges instead of capping it at 0.5 ns, which cut the
   CPU time of the packets deck by a fifth with every packet within 0.001 LSB
   (scratch runs at tt). The trim bench no longer drops the decision after a
   no-fire: the spikes stop for one cycle, so the membrane holds theta for the
   next decision, and a sample takes 21 cycles instead of 22 to 25 with the
   same figures on the two samples tried (``signoff sim ... trim --corner
   ss_cold --samples 2``).

Spike-train misses counted by the compare
   The first spike-train table counted differing compares by the cycles
   since the ideal neuron's last fire. One late fire of the model then
   counted twice, the second time in the run of 1 to 20 cycles that follows
   it, and an early fire counted again at every compare until the two
   neurons reset together. The 1-to-20 bin showed the highest rate (8e-3 at
   tt), although the noise after 20 cycles is 0.3 LSB rms against a 3 LSB
   margin (``make spiketrains`` on the run of 4f2d6f6). The table now counts
   fire-free runs of the ideal neuron, each differing or not, and leaves out
   a run that starts while the model is still out of step.

Model drift read from the cycle after a reset
   With the charge core extracted, model_agreement rose to 1.03, 1.34 and
   1.64 LSB at tt, ss_cold and ff_hot (``bash .ci/run`` on commit 81f6060),
   the worst at the end of the pattern's 95-cycle fire-free run. The model
   bench fitted drift and leak to idle cycles 12, 13, 21 and 29, and cycle 12
   is the first after a reset. It still carries the reset's settling, +0.026,
   +0.041 and +0.026 LSB, while cycle 13 at the same level moves by -0.002,
   +0.001 and -0.0005 LSB. The fit spread that step over every cycle as a
   drift of +0.010, +0.019 and +0.009 LSB a cycle, against -0.002, +0.005
   and -0.003 on the accumulate bench. The fit now starts at cycle 13: the
   model's drift is -0.003, +0.001 and -0.002 LSB a cycle, and
   model_agreement 0.29 to 0.49 LSB, with the same trim codes and no fire
   that differs (``signoff sim signoff/rioneuron.toml model``). The step of
   the first cycle after a fire stays out of the model, about 0.03 LSB once.

