* Static copy of the integrator for the loop and noise benches

* The amplifier and the charge core with its phase, reset and trim inputs held. Every
* synapse is masked with its weight at zero, so its plates rest on vss, and the trim DAC
* sits at code 32. The amplifier output (out) and vmem are separate ports, so a bench
* can open the loop between them.
.subckt integrator_copy vdd vss ibias vreset phi1 phi2 phi1e phi2e reset out vmem n s
Xamp vdd vss ibias vreset n out ota_core
Xcharge vdd vss vreset
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss
+ vdd phi1 phi2 phi1e phi2e reset
+ vdd vss vss vss vss vss vss s n vmem charge_core
.ends integrator_copy
