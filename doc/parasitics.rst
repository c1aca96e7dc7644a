Parasitics of the charge core
=============================

The charge core (the eight synapses, the integrator network and the trim DAC)
is drawn as one cell so that the couplings onto X, S and N can be read from
its extracted layout. The parasitics bench (``rioneuron.parasitics``, a command
bench of signoff/charge_core.toml) reads the netlist that signoff extracts with
Magic and prints the figures below at each corner.

Magic puts capacitance between the two plates of every MIM unit, from metal4
over metal3 through the unit's own top plate, which the kit's model already
holds (see the design note "Plate-to-plate capacitance of the MIM units"). The
bench therefore draws one lone unit of each size with the same script as the
arrays (layout/mim_unit.tcl), extracts it as signoff extracts the core, and
takes that lone unit's plate-to-plate figure off every unit between the same
two nets. What remains between a top-plate net and a bottom-plate net is
wiring and the unit's surroundings. A unit's capacitance is then the kit's
model value at the corner, evaluated by ngspice, plus that remainder.

The figures are defined as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Phase coupling onto X
     - C(phi2, X) less C(phi1, X), as a magnitude
   * - Data line onto X, S or N
     - the largest capacitance from a spike, weight, sign, mask, trim, cal or
       reset port to that node
   * - N to vmem
     - C(N, vmem). Once the reset opens, a membrane step dV puts
       C(N, vmem) dV onto N, which Caz turns into a shift of S, and X carries
       that shift onto Cf in every cycle, so the membrane leaks toward the
       reset level by about 0.88 C(N, vmem) / Caz of its height a cycle
   * - Wiring on X
     - every capacitance on X except the synapse units' model values and lone
       figures, against the 120 synapse units' model value
   * - Cf in units
     - Cf against the mean synapse unit, both as model value plus remainder.
       Cf includes X's capacitance to vmem, because X sits on S while a packet
       moves and that capacitance then works as part of Cf
   * - Bit gain error
     - the worst of every synapse bit's capacitance against 1, 2, 4 or 8
       times Cf/150
   * - Unit beyond the lone unit
     - the remainder per unit, averaged over the eight synapses for each bit
   * - S to ground
     - C(S) to vss, vdd and vreset, which lowers the integrate-phase feedback
       factor
   * - Caz bottom plates
     - 320 times a lone unit's bottom plate to substrate, an upper estimate of
       the Caz share of S to ground

The budgets are the project's own rows in signoff/charge_core.toml. S to
ground and the Caz bottom plates are reported without a bound.

Results
-------

.. generated parasitics table: start

Extracted layout of charge_core, from ``make parasitics`` (``signoff sim
signoff/charge_core.toml parasitics`` at tt, ss_cold and ff_hot) on commit
6d70074. Rerun the target rather than editing this part. The largest data
lines are reset onto X, reset onto S and reset onto N.

=========================================== ======== ======== ======== ===== ===============
Figure                                      tt       ss_cold  ff_hot   Unit  Budget
=========================================== ======== ======== ======== ===== ===============
Net coupling of phi2 less phi1 onto X       0        0        0        fF    at most 0.02
Largest data line onto X                    0.0366   0.0366   0.0366   fF    at most 0.1
Largest data line onto S                    0.0274   0.0274   0.0274   fF    at most 0.1
Largest data line onto N                    0.03981  0.03981  0.03981  fF    at most 0.1
Wiring on X against the synapse units       6.71     5.52     8.253    %     at most 10
Cf against the mean synapse unit            150.01   150.01   150.02   units 150 within 0.1%
N to vmem, a leak of the membrane onto S    0.00188  0.00188  0.00188  fF    at most 0.05
Worst bit gain against Cf                   0.06212  0.05125  0.07611  %
Bit 3 unit beyond the lone unit (mean)      0.1557   0.1557   0.1557   fF
Bit 2 unit beyond the lone unit (mean)      0.1568   0.1568   0.1568   fF
Bit 1 unit beyond the lone unit (mean)      0.1568   0.1568   0.1568   fF
Bit 0 unit beyond the lone unit (mean)      0.1567   0.1567   0.1567   fF
Largest spread of a bit over the synapses   0.005816 0.005816 0.005816 fF
Cf unit beyond the lone unit (mean)         0.1554   0.1554   0.1554   fF
X to vmem, part of Cf in integrate          0.262    0.262    0.262    fF
Largest synapse plate onto S                0.04788  0.04788  0.04788  fF
S to vss, vdd and vreset                    270.95   270.95   270.95   fF
Caz bottom plates to substrate (lone units) 158.19   158.19   158.19   fF
Unit from the kit's model                   9.245    11.24    7.517    fF
Lone unit plate to plate, taken off         0.3982   0.3982   0.3982   fF
=========================================== ======== ======== ======== ===== ===============

.. generated parasitics table: end

The phase lines and the data ports meet their budgets. phi1 and phi2 reach X
through no extracted capacitance at all, and the largest data coupling is
the reset port at 0.04 fF onto N. The integrator's own switch gates are not
data lines and are left out of those rows, but they are the largest lines
onto each node: gx1 with 0.105 fF onto X, gs with 0.094 fF onto S, and the
reset chain's resetb and gd (the dummy on N) with 0.063 and 0.048 fF onto N.

Every row is met. Wiring on X is 74.4 fF, which is 6.7% of the synapse units
at tt and 8.3% at ff_hot, where the MIM is smallest. Cf is within 0.02 units
of 150 at every corner. N and vmem meet only through 0.002 fF, because the
N switch is drawn with a grounded line between its drain and source contacts
and vmem leaves it on the far side from every N wire. The spread of a bit over the synapses (0.006 fF) comes
from synapses 0 and 7, which have a Cf column on one side. The fringe from its
top plates reaches their bottom plates as S instead of X, which carries the
same charge while a packet moves but is not counted in these figures. How
the array was drawn to these figures, and what the first drawing gave, is in
the design notes under "Parasitics of the drawn charge core".
