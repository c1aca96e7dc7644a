Integrator settling of a 480 mV membrane step up and down

.include spice/integrator.spice
.include benches/integrator_loads.spice

vdd vdd 0 {vdd}
vref vref 0 0.6
rref vref vreset 200
ib vdd ibias 10u
rb vdd ibias 3meg

* Phases. The run starts in reset, which ends at 100.6 ns, and the plates step from vreset
* to vss with phi2 at 102.3 ns (up). Phase 2 is held for 1 us, then after one phase 1
* without reset the plates step back with phi2 at 1252.3 ns (down).
vphi1e phi1e_source 0 pwl(0 {vdd} 100.3n {vdd} 100.8n 0 1153.5n 0 1154n {vdd} 1250.3n {vdd} 1250.8n 0)
vrst reset_source 0 pwl(0 {vdd} 100.6n {vdd} 101.1n 0)
vphi2e phi2e_source 0 pwl(0 0 102n 0 102.5n {vdd} 1150n {vdd} 1150.5n 0 1252n 0 1252.5n {vdd})
vphi2 phi2_source 0 pwl(0 0 102.3n 0 102.8n {vdd} 1151n {vdd} 1151.5n 0 1252.3n 0 1252.8n {vdd})
vplates plates_source 0 pwl(0 0.6 102.3n 0.6 102.8n 0 1252.3n 0 1252.8n 0.6)
rphi1e phi1e_source phi1e 1k
rrst reset_source reset 1k
rphi2e phi2e_source phi2e 1k
rphi2 phi2_source phi2 1k
rplates plates_source plates 100

* synapse switch gates on phi2
cphi2 phi2 0 20f

Xdut vdd 0 ibias vreset x s vmem phi1e phi2e reset integrator
Xsynapses x plates synapse_load
Xtrim s 0 trim_load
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
