rioneuron supply power at 5 MHz, ten cycles of the input pattern after calibration
.include spice/neuron.spice
.include tests/cases/pattern_100.sp
vth_src vth_src 0 0.856
.include benches/neuron_fixture.spice

* KLU for speed; the noise bench keeps the default solver, which .noise needs
.option klu

.control
set num_threads=1
save i(vsupply) i(vreset_src) i(vth_src) v(vdd_src) v(ready)
* Steps of up to 2 ns between the clock and phase edges, which set their own;
* a 0.5 ns cap cost a fifth more time for figures within 0.001 LSB.
tran 2n 4.95u
meas tran ready_level find v(ready) at=3.0u
meas tran supply_current avg i(vsupply) from=2.9005u to=4.9005u
let power_mw = -supply_current * v(vdd_src)[0] * 1000
print power_mw

* reference currents, positive out of the source
* vreset charges the synapse and trim plates every cycle; vth sees only the
* comparator's input gate through the reference switch.
meas tran vreset_current avg i(vreset_src) from=2.9005u to=4.9005u
meas tran vth_current avg i(vth_src) from=2.9005u to=4.9005u
let vreset_ua = -vreset_current * 1e6
let vth_ua = -vth_current * 1e6
let supply_ma = -supply_current * 1000
print supply_ma vreset_ua vth_ua
.endc
.end
