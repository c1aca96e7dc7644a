Long spike trains on the model
==============================

The transistor benches reach a few hundred cycles. Longer records run on the
real-number model (rtl/neuron_model.sv) with the controller, in Icarus, at each
corner's parameters from the model bench and with the membrane noise of the
noise bench. The noise is an estimate from .noise: the sample that Caz holds
from a reset is drawn once after each reset and X carries 0.8 of it onto the
membrane in every cycle, and a fresh per-cycle sample is added on top. Both come
from seeded generators, so a run repeats exactly.

The patterns are seeded random spike vectors on random weight sets (a new set
every 100,000 cycles). Every ideal compare keeps at least 3 LSB from the
threshold, as in the bench patterns, and fire-free runs of 1 to 200 cycles are
planned, each ending at least 3 LSB above threshold. A differing fire is a
compare at which the model fires and the ideal neuron does not, or the other
way round. The noiseless column runs the same patterns with the noise off, so
it shows what the model's gains, leak, drift and offsets alone do.

The table is written by ``make spiketrains``, which reads the model bench's
model_params.txt and the noise bench's log of each corner from a sign-off run
folder (SIGNOFF_RUN, by default the one that ``make test`` leaves).

.. generated spike-train table: start
.. generated spike-train table: end
