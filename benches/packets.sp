Packet of every weight bit in both signs, on the analog part without its controller
.include spice/neuron.spice
.include tests/cases/packets.sp
.include benches/core_fixture.spice

.option klu

.control
set num_threads=1
save v(vmem) v(strobe) v(vdd)
* Steps of up to 2 ns between the clock and phase edges, which set their own;
* a 0.5 ns cap cost a fifth more time for figures within 0.001 LSB.
tran 2n 3.1305u
set wr_singlescale
set wr_vecnames
wrdata packets_wave.txt v(vmem) v(strobe) v(vdd)
.endc
.end
