Integrator amplifier DC gain over the membrane range

* ota_core comes with the cells of the run

vdd vdd 0 {vdd}
ib vdd ibias 10u
rb vdd ibias 3meg

* inputs at the reset level, the inverting one swept
vref vref 0 0.6
rinp vref inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

Xdut vdd 0 ibias inp inn out ota_core

* Cf and the comparator input
cfeedback out 0 1.4p
ccomparator out 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Tighten the tolerances so the slope of a 2 uV sweep step is not solver noise.
option reltol=1e-6 vntol=1e-9

* coarse sweep to find the offset, then a fine one across the output range
dc vinn 0.56 0.64 0.2m
meas dc inn_mid find v(inn) when v(out)=0.85
let lo = inn_mid - 1.5m
let hi = inn_mid + 1.5m
dc vinn $&lo $&hi 2u
wrdata ota_dc.txt v(inn) v(out)
.endc

.end
