Integrator settling of a 480 mV membrane step up and down

vdd vdd 0 {vdd}
vref vref 0 0.6
rref vref vreset 200
ib vdd ibias 10u
rb vdd ibias 3meg

* Phases. The run starts in reset with phase 1 on, which latches the spikes, and the reset
* ends at 100.6 ns. All eight synapses at weight 15 then move their plates from vreset to
* vss with phi2 at 102.3 ns (up). Phase 2 is held for 1 us. The signs turn negative while
* the plates float, and after one phase 1 without reset the plates go from vss to vreset
* with phi2 at 1252.3 ns (down).
vphi1e phi1e_source 0 pwl(0 {vdd} 100.3n {vdd} 100.8n 0 1153.5n 0 1154n {vdd} 1250.3n {vdd} 1250.8n 0)
vphi1 phi1_source 0 pwl(0 {vdd} 100.8n {vdd} 101.3n 0 1154n 0 1154.5n {vdd} 1250.8n {vdd} 1251.3n 0)
vrst reset_source 0 pwl(0 {vdd} 100.6n {vdd} 101.1n 0)
vphi2e phi2e_source 0 pwl(0 0 102n 0 102.5n {vdd} 1150n {vdd} 1150.5n 0 1252n 0 1252.5n {vdd})
vphi2 phi2_source 0 pwl(0 0 102.3n 0 102.8n {vdd} 1151n {vdd} 1151.5n 0 1252.3n 0 1252.8n {vdd})
vsign sign_source 0 pwl(0 0 1152n 0 1152.5n {vdd})
vhigh high_source 0 {vdd}
vlow low_source 0 0
rphi1e phi1e_source phi1e 1k
rphi1 phi1_source phi1 1k
rrst reset_source reset 1k
rphi2e phi2e_source phi2e 1k
rphi2 phi2_source phi2 1k
rsign sign_source sign 1k
rhigh high_source high 1k
rlow low_source low 1k

* spikes, weights and trim code 32 from static levels; mask and cal low
Xamp vdd 0 ibias vreset n vmem ota_core
Xcharge vdd 0 vreset
+ high high high high high high high high
+ high high high high sign high high high high sign
+ high high high high sign high high high high sign
+ high high high high sign high high high high sign
+ high high high high sign high high high high sign
+ low phi1 phi2 phi1e phi2e reset
+ high low low low low low low s n vmem charge_core
ccomparator vmem 0 20f
cprobe vmem 0 10f

* KLU for speed; the noise bench keeps the default solver, which .noise needs
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vmem) v(phi2)
tran 0.1n 2300n 0 0.2n
wrdata settle.txt v(vmem) v(phi2)
.endc

.end
