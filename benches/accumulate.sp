rioneuron accumulation: 16 mixed-sign cycles, a fire from 1.33 V, then idle cycles
.include spice/neuron.spice
.include tests/cases/accumulate_16.sp
.param vth_level=1.312
.include benches/neuron_fixture.spice

.control
set num_threads=1
save v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)
tran 0.5n 10.2u
set wr_singlescale
set wr_vecnames
wrdata accumulate_wave.txt v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)
.endc
.end
