Design review
=============

The plan was read by reviewers who had no part in it, and each fault below was
worked through by hand on a concrete case before any circuit existed. Each was
fixed in the plan, and no limit was eased. The last column names the bench,
row or test that covers the case now. Where that bench has not met its row at
every corner yet, signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-input StrongARM rests with both outputs low. Behind a NAND SR
       latch that reads as q = qb = 1 for half a cycle, so every cycle looks
       like a fire and the calibration walks the trim code to 0.
     - high
     - NOR SR latch, which holds while both inputs are low.
     - comparator bench (hold_errors); pattern bench
   * - R2
     - A spike may change 1 ns after the rising edge while X is still on S. A
       -15 synapse that stops spiking then drops its plates onto the
       integrator and adds about +10 LSB, so a compare that should see 58 LSB
       sees 68 and fires.
     - high
     - Each synapse latches its spike in a latch that is transparent in phase 1
       only. Sign and weight are static configuration.
     - pattern bench (inputs change 1 ns after each edge); accumulate bench
   * - R3
     - A trial code set at edge n is compared after that cycle's reset and
       registered at edge n+2. Judging it at n+1 ends the search 5.8 LSB late
       for an offset of +11 mV.
     - high
     - Each trial is held two cycles and judged on the second, 12 cycles for
       six bits.
     - trim bench; pattern bench (calibration runs first)
   * - R4
     - At the hand-over the strobe after edge E still compares the last
       trial's membrane with vreset and fires about half the time, which reads
       as a fire at E+1.
     - high
     - At E the final code is set and cal cleared, rst_req stays one more
       cycle, the decision registered at E+1 is dropped, and ready rises at
       E+1.
     - pattern bench (early_fires, ready_ok); trim bench
   * - R5
     - The N-to-vmem reset switch leaves about 1 fC on N, which Caz turns into
       about 1 mV at S. X meets S every cycle, so 0.8 mV a cycle drifts onto
       the membrane, 13 mV over 16 cycles. A 1 mV reset residue does the same.
     - high
     - Half-width dummy switch on N in antiphase, and a reset that settles
       vmem to 0.1 mV. The comparator's strobe ends about 3 ns after the
       integrator's reset switches open, so the kick of its reset is taken
       up by the OTA instead of being stored on Caz.
     - accumulate bench (drift_lsb over 16 idle cycles after a reset from
       1.33 V); the row phases_comparator_reset_late
   * - R6
     - A strobe at the clock edge, before X leaves S, kicks about 2 mV onto S,
       and X carries part of it onto Cf, up to 1.6 mV a cycle depending on a
       sub-nanosecond race.
     - medium
     - The strobe is a delayed clock, at least 1 ns after phi2e opens, and
       phi1r waits for the decision.
     - phases bench (gaps at every corner); accumulate bench
   * - R7
     - A set-and-clear search leaves up to one step on one side, and a drawn
       half-size MIM unit is 7% large, so the worst threshold error is 5.3 mV
       against 4 mV.
     - medium
     - Trim half unit sized on the kit's capacitor formula to within 3.8% of
       Cu/2, and a 1 mV half step added in operation only.
     - trim bench (threshold_error over 20 samples)
   * - R8
     - Ic sized only to slew Cc leaves the Ahuja pole pair underdamped, and in
       hold the loop crosses unity a second time near 560 MHz with 15 to 44
       degrees.
     - high
     - gm(Mc) at least 3 x 2 pi GBW Cc, and the hold phase added to the loop
       bench.
     - loop bench (pm_integrate, pm_hold, pm_reset, with every unity-gain
       crossing scored); the planted fault miller_compensation, which fails
       pm_reset
   * - R9
     - The 16-cycle budget left out the finite-gain leak, which takes 4.0 mV
       of 16 cycles of +28 mV at 60 dB.
     - medium
     - 66 dB over 0.6 to 1.1 V as a budget, and a level-dependent leak in the
       model.
     - ota_dc bench (gain_mid_db); accumulate bench
   * - R10
     - A linear vth sweep costs 43 cycles a sample, 1,720 cycles for the 40
       trim samples.
     - medium
     - Bisection of vth in the bench, 30 cycles a sample or fewer.
     - trim bench (cycles)

A second reading of the plan found three more cases. All three held.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After calibration only a fire resets the integrator. A bisection that
       scores every decision keeps the membrane of a no-fire and fires on the
       next trial anyway, so a neuron 5 LSB late can read as 0.7 LSB off.
     - high
     - The first fix scored only decisions whose packet was integrated
       straight after a reset and dropped the decision after a no-fire. The
       bench now stops the spikes for the cycle after a no-fire instead, so
       the membrane holds theta (less one cycle's leak and drift, about 0.02
       LSB) and the next decision is scored too, at 21 cycles a sample.
     - trim bench (fires_scored, cycles)
   * - S2
     - A valid pattern may run 95 cycles without a fire. Drift and finite-gain
       leak budgeted over 16 cycles can then reach 4 LSB and miss a fire 3
       LSB above threshold.
     - medium
     - The 100-cycle pattern contains a fire-free run of 95 cycles that ends
       at least 3 LSB above threshold, and its generator refuses a pattern
       without it.
     - pattern bench; tests/test_pattern.py
   * - S3
     - Calibration masks the synapses, and the mask used to clear with cal at
       edge E, one cycle before ready. Inputs held active before ready were
       integrated in cycle E and could fire at E+1.
     - medium
     - The controller keeps the mask through cycle E and opens the synapses at
       E+1, with ready. E+1 is the first cycle of operation.
     - pattern bench (early_fires); rtl/neuron_ctrl.sv

Offset null in place of Caz
---------------------------

The noise frozen on Caz at every reset is carried onto the membrane in every
cycle until the next fire, so a revision of the plan removed Caz and nulled the
amplifier's offset once at start-up through an auxiliary input pair. It was
read by a reviewer who had no part in it, first as a null that the amplifier
settles as a follower (V1 to V5), then as a servo null read by a second
reviewer (W1 to W5). Every case held. W3 cannot be cured by any null that is
set once, so the revision was set aside and Caz stays. The reset sample is
made small instead, by a quieter amplifier and a larger Caz, and the datasheet
states the longest fire-free run that the noise allows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix, or why the null was set aside
     - Covered by
   * - V1
     - The follower null leaves the output at vreset + 30 Vos, so after every
       reset S sits (nul - vreset)/A from vreset. At 9 mV of offset and 63 to
       68 dB that is 107 to 191 uV, a drift of 86 to 153 uV a cycle and 8 to
       14 mV over 95 cycles.
     - high
     - A servo would hold the output at vreset during the null. Set aside with
       the revision.
     - Caz stores the offset at the output's own level, so no such term
       exists. Drift is measured by the accumulate bench (drift_lsb).
   * - V2
     - The reset gate has no null term. A fire during the null shorts S to
       vmem while S is held at vreset, so the output stage drives the vreset
       line and the null never settles.
     - high
     - A null term in the reset gate would be needed. Set aside with the
       revision.
     - Not applicable with Caz.
   * - V3
     - A null pair on a 1 to 2 uA tail cancels only 2.7 to 6.7 mV, needs
       0.36 V of overdrive for 12 mV and slews its capacitor at 1 to 2 V/us,
       so it does not settle in four cycles.
     - high
     - A degenerated pair on about 10 uA, eight null cycles and a trim bench
       of 35 cycles a sample. Set aside with the revision.
     - Not applicable. The trim bench holds 30 cycles a sample.
   * - V4
     - The 95-cycle budget added the frozen residue in quadrature. Added
       linearly, 55 uV becomes 4.2 mV over 95 cycles, and the amplifier's
       1/f noise between the null and the run was left out.
     - high
     - The frozen sample is added linearly in every noise estimate. This fix
       was kept.
     - noise bench (caz_sample_uv, sixteen_uv, run_uv), rows
       noise_reset_sample and noise_16_budget
   * - V5
     - The null capacitor does not hold. At 1 pA and 85 C its 20 uV allowance
       is gone in 0.6 ms, and no bench runs longer than 24 us.
     - medium
     - A switched-off servo tail and a stated recalibration interval. Set aside
       with the revision.
     - Not applicable. Caz is refreshed at every reset.
   * - W1
     - A PI servo with its crossover at twice its zero settles with a 318 ns
       time constant. Eight cycles leave 7.5 mV at vmem and 50 uV on the null
       capacitor against 10 uV, and a 1 kohm S switch takes the margin to 52
       degrees.
     - high
     - 16 null cycles or a two-rate servo, 38 to 41 cycles a trim sample. Set
       aside with the revision.
     - Not applicable.
   * - W2
     - With the servo's tail switched off, its mirror gate relaxes and puts
       about 1.3 fC into the null node after 20 us (90 uV at S). The node is
       then left on two leaking drains whose net current follows the
       membrane, 67 uV/ms at S for 1 pA at ff_hot.
     - high
     - A T-switch on the null node and a matched capacitor on the second gate.
       Set aside with the revision.
     - Not applicable.
   * - W3
     - A degenerated null pair's transconductance follows its resistors while
       the input pair's falls 0.34%/K, so a nulled offset comes back at about
       0.25%/K of itself. A 12 mV part nulled at 0 C has 2.6 mV at S at 85 C,
       against 37 uV that a 95-cycle run allows.
     - high
     - None inside a null that is set once. This is why the revision was set
       aside. Caz stores the offset again at every reset and follows
       temperature.
     - Caz kept. The trim bench finds the trim at each corner it runs.
   * - W4
     - The 95-cycle budget does not close. 0.17 mV a cycle and a 30 uV
       residue give 2.82 mV against 2.4 mV, the finite-gain leak (1.3 LSB for
       a run 32 LSB above reset at 66 dB) was left out, and 1/f noise below
       50 kHz is no longer removed.
     - medium
     - The leak is carried in the run's budget. The amplifier's low-frequency
       noise and the noise of the Ahuja source, sink and their bias lines
       were lowered. This fix was kept.
     - noise bench (the noise terms); pattern bench (largest membrane error
       against the ideal sum, which includes the leak)
   * - W5
     - The null pair's degeneration drops 0.13 to 0.2 V, so at ss_cold its
       tail has 0.2 V less than the main tail and enters triode for one sign,
       where a 10 mV supply step moves the null by 1.2 mV at S.
     - medium
     - The null pair's fixed gate at a lower reference. Set aside with the
       revision.
     - Not applicable.

The controller was read again once its logic bench existed, which found one
more case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A pulse of rst_n from 120 to 180 ns after a clk edge covers no edge and
       comes after that cycle's reset decision, so no reset is made at code
       32. The first trial then reads the membrane left from operation, and
       at +11 mV of offset the search ends on code 31 instead of 37.
     - medium
     - rst_n clears the controller at once and is released through two
       flops, so the integrator is reset for at least one whole cycle before
       the first trial. The benches release rst_n before the first edge, so
       the search still starts at the third edge.
     - logic bench (second rst_n, short pulses); rtl/neuron_ctrl.sv

Drawn charge core and 10 MHz mode
---------------------------------

The plan for the drawn charge core and the 10 MHz mode was read by a reviewer
who had no part in it, with short operating-point and loop-gain runs on the
signed-off netlists and Magic extractions of a lone MIM unit and a 4 x 4 array.
Y1, Y2 and Y4 belong to the 10 MHz mode, which is not built yet, so their
benches do not exist and settling_10mhz stays on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Raising ibias to 20 uA doubles every resistor-set bias voltage. The
       cascode and the Ahuja return leave saturation at ss_cold and ff_hot,
       the Ahuja return no longer matches its sink, and the reset margin
       falls to 27 to 50 degrees.
     - high
     - A fast pin enables a second copy of every current-carrying device and
       bias replica, switched at its gate, so every current density and
       resistor drop stays as it is at 10 uA.
     - Not built yet. The headroom check, loop and ota_dc benches with fast
       set come with the 10 MHz mode.
   * - Y2
     - Even with every device doubled, the reset margin is 45 to 55 degrees,
       because the N switch with Caz and the second stage's gate capacitance
       do not scale with the current.
     - high
     - The fast mode is a compensation redesign whose loop rows must close at
       every corner before anything is drawn, with three recorded attempts
       before a listed miss and a 5 MHz phase generator.
     - Not built yet. The loop bench with fast set comes with the 10 MHz
       mode.
   * - Y3
     - phi2 rises while X is on S and phi1 falls while X floats, so their
       couplings onto X do not cancel within a cycle. 0.1 fF of phi2 alone
       carries 0.13 mV a cycle onto Cf, 3.1 LSB after a 95-cycle fire-free
       run, and accumulate16 would not show it.
     - high
     - The charge core is drawn and extracted as one cell with phi1 and phi2
       as a symmetric pair, a budget of 0.02 fF on their net coupling onto X,
       and a drift row of 0.015 LSB a cycle.
     - charge_core's parasitics bench (row phase_coupling_x); the
       idle_drift row on the accumulate bench at every corner
   * - Y4
     - Finding the trim, the pattern and the model in the 10 MHz mode would
       add about 1,540 cycles to CI, about 42 minutes in all.
     - medium
     - CI runs only the short benches with fast set. The pattern, the trim
       statistics and the model at 10 MHz are a make target whose results are
       recorded in doc/, and every binding row stays at 5 MHz.
     - Not built yet. CI time is given with each CI run.
   * - Y5
     - Magic's extraction adds capacitance to a MIM unit that depends on where
       it sits (about 0.5 fF for a lone unit, 0.7 fF inside a column, 0.14 fF
       to each neighbour's bottom plate). A synapse unit 2% lighter than Cf's
       units reads 2.2 LSB on accumulate16.
     - medium
     - Every ratioed unit is drawn in one array of one pitch with one dummy
       ring, so every unit has the same surroundings. Whether the capacitance
       exists is settled from the kit's documents.
     - packet_bit_error (packets bench on the extracted core);
       charge_packet_error (charge_core alone); the mim_plate_to_plate line
       on signoff/pending and its design note

Signed-off design
-----------------

The signed-off design was read again by three reviewers, one on the circuits
and benches, one on the layout and extraction, and one on the model, the logic
and the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - model_agreement compares membranes only. A model whose comparator
       offset is 7 mV off searches code 33 against 36 and still passes at
       1.51 LSB with no fire that differs.
     - high
     - Rows on the model bench's trim code (model minus transistors, 0) and on
       the fires that differ (0).
     - model bench at every corner (model_trim_code, model_fires)
   * - Z2
     - The noise bench swept from 100 kHz, but offset storage removes only
       noise well below 1/(2 pi k T), about 50 kHz for 16 cycles and 8 kHz
       for 95. The carry of 0.8 was typed in four places.
     - medium
     - The sweep starts at 1 kHz and each band is weighted by what the
       storage leaves after k cycles, |1 - exp(-j w k T)|^2 for k = 16 and
       95. The carry C_X/Cf comes from the bench's own run on the extracted
       X.
     - noise bench (sixteen_uv, run_uv, carry) and its rows
   * - Z3
     - Two decks of the analog part that differ only after 2 us keep reset
       levels 0.6 to 0.8 LSB apart through ten resets, although the time step
       is not the cause.
     - medium
     - Find the node that remembers, with a bench of two identical cores in
       one deck given different histories.
     - reset_memory bench and its row
   * - Z4
     - A search that ends on code 0 or 63 raises ready like a good one, so a
       stuck comparator or an offset out of range cannot be seen, and no
       rst_n arrives during a search in the logic bench.
     - medium
     - A trim_saturated output, and logic-bench scenes with rst_n during the
       search and the hand-over and a comparator stuck at either level.
     - logic bench (misses); flow bench
   * - Z5
     - Cc is one 40 um MIM plate beyond the generator's 30 um limit, the bias
       replicas sit off the centroid of what they mirror, the load mirror
       has no dummies, inp's spine beside tail couples 23.3 fF against inn's
       13.7 fF, and the layout script has grown a general placer and router.
     - medium
     - All repaired when ota_core is redrawn with the fast copies.
     - Cc is drawn as two 30 x 28 um plates within the limit. The rest is
       not built yet, and ota_core's drc, lvs and gain row stand until the
       redraw.
   * - Z6
     - The datasheet put the flow's slack under tt, marked the model row as
       the model's alone, named the run of an older commit, and did not say
       that the logic bench runs the model at its built-in defaults.
     - low
     - Corners and views as they are, the run of the final commit, the
       defaults stated.
     - reading the datasheet against the CI run
   * - Z7
     - Whole-neuron decks with the extracted ota_core run 1.8 times slower than
       with its schematic, because each finger is its own device. reltol
       1e-3 moves a packet by 0.3 LSB, so it is no way out.
     - medium
     - Locked rows ordered longest bench first. Fewer fingers or a merged
       extraction remain as levers.
     - CI time and the sum of bench run times, given with each CI run
   * - Z8
     - Power was judged at tt on the main supply alone.
     - low
     - Power reported at every corner with the currents of vreset and vth.
       The row stays at tt.
     - power bench (supply_ma, vreset_ua, vth_ua)
   * - Z9
     - S2's run ended 19 LSB above threshold. Held 3 LSB below for 93
       cycles, it leaked 4 LSB (finite gain, 1.19 fF N to vmem) and missed
       the fire.
     - high
     - XM2 cascoded, vmem shielded from N.
     - pattern_hold bench (fire_hold)
   * - Z10
     - Every bench started with the supply up. Released 130 ns after a supply
       ramp, rst_n starts a search judged on the integrator's recovery: code
       32 against 29 at ss_cold, +1.69 LSB.
     - high
     - The datasheet asks for rst_n 1 us or more after the supply is up.
     - trim_power and trim_return benches (threshold_error_power_up,
       threshold_error_return); fault rst_n_released_early
