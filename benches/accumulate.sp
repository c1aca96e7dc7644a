rioneuron accumulation: 16 mixed-sign cycles, a fire from 1.33 V, then idle cycles
.include spice/neuron.spice
.include tests/cases/accumulate_16.sp
* vth sits above the 16-cycle sum, then drops to 0.856 V before the compare of
* the 1.33 V membrane, so that decision is made where the comparator is fast
vth_src vth_src 0 pwl(0 1.1 6.15u 1.1 6.151u 0.856)
.include benches/neuron_fixture.spice

* KLU for speed; the noise bench keeps the default solver, which .noise needs
.option klu

.control
set num_threads=1
save v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)
* Steps of up to 2 ns between the clock and phase edges, which set their own;
* a 0.5 ns cap cost a fifth more time for figures within 0.001 LSB.
tran 2n 10.2u
set wr_singlescale
set wr_vecnames
wrdata accumulate_wave.txt v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)
.endc
.end
