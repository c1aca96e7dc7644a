Crossings of the specification's ranges
=======================================

The sign-off corners move every parameter in the direction that usually comes
with it: ss_cold has slow transistors at 1.71 V and 0 C with high resistors and
capacitors, ff_hot has fast transistors at 1.89 V and 85 C with low ones. The
specification's ranges also allow the crossings of those directions, and a
block can fail at a crossing while it passes at both ends. We run the shortest
bench of each block once at four crossings, outside CI, with the same decks,
post scripts and limits as the sign-off configuration.

Corners
-------

The four corners are in crossings/crossings.toml, which lives outside signoff/
so CI does not run it. It includes no locked limits file. Its rows copy the
specification's limits for the integrator amplifier and the accumulation, and
the project's own rows for the comparator and the phase generator, so a miss
at a crossing shows as a missed row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_rc_nominal
     - ss
     - 1.71 V
     - 0 C
     - nominal
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 C
     - nominal
   * - ss_rc_low
     - ss
     - 1.71 V
     - 0 C
     - low
   * - ff_rc_high
     - ff
     - 1.71 V
     - 85 C
     - high

The neuron has no kit resistors, so the passive corner moves only the MIM
capacitors (Cf, Caz, the synapse and trim units, Cc in the OTA and the filter
on vbc). The kit takes resistors and capacitors both low or both high.

ss_cold_rc_nominal
   Slow and cold without the large capacitors. The OTA's tail has the least
   headroom here, because the pfet threshold is highest at 0 C and the supply
   is low. The StrongARM decides slowest at 0 C (3.96 ns of its 5 ns), and
   the phase generator's delays are longest.

ff_hot_low_supply
   Fast and hot at the low supply. Output conductance is highest at ff and
   85 C, so the OTA's DC gain is lowest, and the membrane range of 0.34 to
   1.33 V has the least room at 1.71 V. Switch leakage at 85 C drifts the
   held membrane, which the accumulate bench sees. The phase generator's
   gaps are shortest at ff.

ss_rc_low
   Slow transistors with small capacitors. A small Cc raises the OTA's
   unity-gain frequency while the slow output stage keeps its second pole
   low, so the phase margin in reset (unity feedback) is at its lowest. The
   supply and temperature are those of ss_cold (1.71 V, 0 C) because that is
   where the tail headroom and the comparator are worst. At 1.89 V the reset
   margin is 0.3 deg lower and at 85 C 0.5 deg higher, which is small against
   the other two.

ff_rc_high
   Fast transistors with large capacitors. Cf, Caz and Cc load the OTA more
   than at any other corner, and 85 C at 1.71 V gives both the longest
   settling and the lowest DC gain of the four supply and temperature
   combinations at ff with high capacitors (66.9 ns and 62.9 dB against
   58.0 ns and 65.6 dB at 1.89 V and 0 C, ``signoff sim
   crossings/crossings.toml settle --corner ff_rc_high --at temp=0,85 --at
   vdd=1.71,1.89`` and the same for ota_dc, schematic).

The benches are those of the sign-off configuration: comparator, phases,
loop, ota_dc, settle and accumulate. The accumulate bench runs the whole
neuron with its controller (about 4 minutes a corner), and the others take
seconds.

Running
-------

``make crossings`` runs every bench at every crossing corner, two runs at a
time, as ``signoff sim -j 1 --out build/crossings/BENCH/CORNER
crossings/crossings.toml BENCH --corner CORNER``, with each run's output in
build/crossings/logs. It then reads the spec/values.csv and spec/table.md that
each run leaves and writes the table below. A row that a run leaves without a
figure, or that signoff reports as not measured, stops the table script with
an error and the table is left as it was. The whole target takes about
10 minutes on two cores.

The table is from the schematic with estimated wire loads. The blocks change
after a run, so the table names the commit it was made from.

Results
-------

.. generated crossings table: start

.. generated crossings table: end

Open misses
-----------
