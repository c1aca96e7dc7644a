rioneuron 100-cycle pattern held 3 LSB below threshold, whole neuron started from rst_n
.include spice/neuron.spice
.include tests/cases/hold_100.sp
vth_src vth_src 0 0.856
.include benches/neuron_fixture.spice

* KLU for speed; the noise bench keeps the default solver, which .noise needs
.option klu

.control
set num_threads=1
save v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)
* Steps of up to 2 ns between the clock and phase edges, which set their own;
* a 0.5 ns cap cost a fifth more time for figures within 0.001 LSB.
tran 2n 23.4u
set wr_singlescale
set wr_vecnames
wrdata pattern_wave.txt v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)
.endc
.end
