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
     - Trim unit sized on the kit's capacitor formula to within 5% of 2 mV,
       and a 1 mV half step added in operation only.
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
     - Only decisions whose packet was integrated straight after a reset are
       scored. The decision after a no-fire fires on twice theta and is
       dropped.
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
