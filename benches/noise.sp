Integrator membrane noise estimate from .noise

.include benches/integrator_copy.spice

vdd vdd 0 {vdd}

* One static copy of the integrator for each phase, as in the loop bench. The resistors
* that stand in for the charge held on N and S are noiseless.

* integrate
vref_integrate vref_integrate 0 dc 0.6 ac 1
rref_integrate vref_integrate vreset_integrate 200
ib_integrate vdd ibias_integrate 10u
rb_integrate vdd ibias_integrate 3meg
vphi1e_integrate phi1e_integrate_source 0 0
rphi1e_integrate phi1e_integrate_source phi1e_integrate 1k
vphi2e_integrate phi2e_integrate_source 0 {vdd}
rphi2e_integrate phi2e_integrate_source phi2e_integrate 1k
vrst_integrate reset_integrate_source 0 0
rrst_integrate reset_integrate_source reset_integrate 1k
vphi1_integrate phi1_integrate_source 0 0
rphi1_integrate phi1_integrate_source phi1_integrate 1k
vphi2_integrate phi2_integrate_source 0 {vdd}
rphi2_integrate phi2_integrate_source phi2_integrate 1k
Xcopy_integrate vdd 0 ibias_integrate vreset_integrate phi1_integrate phi2_integrate phi1e_integrate phi2e_integrate reset_integrate vmem_integrate vmem_integrate n_integrate s_integrate integrator_copy
ccomparator_integrate vmem_integrate 0 20f
cprobe_integrate vmem_integrate 0 10f
rheld_n_integrate vmem_integrate n_integrate 1g noisy=0
rheld_s_integrate vreset_integrate s_integrate 1g noisy=0

* hold
vref_hold vref_hold 0 dc 0.6 ac 1
rref_hold vref_hold vreset_hold 200
ib_hold vdd ibias_hold 10u
rb_hold vdd ibias_hold 3meg
vphi1e_hold phi1e_hold_source 0 {vdd}
rphi1e_hold phi1e_hold_source phi1e_hold 1k
vphi2e_hold phi2e_hold_source 0 0
rphi2e_hold phi2e_hold_source phi2e_hold 1k
vrst_hold reset_hold_source 0 0
rrst_hold reset_hold_source reset_hold 1k
vphi1_hold phi1_hold_source 0 {vdd}
rphi1_hold phi1_hold_source phi1_hold 1k
vphi2_hold phi2_hold_source 0 0
rphi2_hold phi2_hold_source phi2_hold 1k
Xcopy_hold vdd 0 ibias_hold vreset_hold phi1_hold phi2_hold phi1e_hold phi2e_hold reset_hold vmem_hold vmem_hold n_hold s_hold integrator_copy
ccomparator_hold vmem_hold 0 20f
cprobe_hold vmem_hold 0 10f
rheld_n_hold vmem_hold n_hold 1g noisy=0
rheld_s_hold vreset_hold s_hold 1g noisy=0

* reset
vref_reset vref_reset 0 dc 0.6 ac 1
rref_reset vref_reset vreset_reset 200
ib_reset vdd ibias_reset 10u
rb_reset vdd ibias_reset 3meg
vphi1e_reset phi1e_reset_source 0 {vdd}
rphi1e_reset phi1e_reset_source phi1e_reset 1k
vphi2e_reset phi2e_reset_source 0 0
rphi2e_reset phi2e_reset_source phi2e_reset 1k
vrst_reset reset_reset_source 0 {vdd}
rrst_reset reset_reset_source reset_reset 1k
vphi1_reset phi1_reset_source 0 {vdd}
rphi1_reset phi1_reset_source phi1_reset 1k
vphi2_reset phi2_reset_source 0 0
rphi2_reset phi2_reset_source phi2_reset 1k
Xcopy_reset vdd 0 ibias_reset vreset_reset phi1_reset phi2_reset phi1e_reset phi2e_reset reset_reset vmem_reset vmem_reset n_reset s_reset integrator_copy
ccomparator_reset vmem_reset 0 20f
cprobe_reset vmem_reset 0 10f

* Carry of X onto Cf. One copy integrates with X on S, the other has X open from both
* S and vreset. vmem follows vreset by 1 + C/Cf for every capacitance C on S, so the
* difference of the two gains is C_X/Cf with the wiring and switches on X.
vref_carry vref_carry 0 dc 0.6 ac 1
rref_carry vref_carry vreset_carry 200
ib_carry vdd ibias_carry 10u
rb_carry vdd ibias_carry 3meg
vphi2e_carry phi2e_carry_source 0 {vdd}
rphi2e_carry phi2e_carry_source phi2e_carry 1k
Xcopy_carry vdd 0 ibias_carry vreset_carry 0 phi2e_carry 0 phi2e_carry 0 vmem_carry vmem_carry n_carry s_carry integrator_copy
ccomparator_carry vmem_carry 0 20f
rheld_n_carry vmem_carry n_carry 1g noisy=0
rheld_s_carry vreset_carry s_carry 1g noisy=0

vref_open vref_open 0 dc 0.6 ac 1
rref_open vref_open vreset_open 200
ib_open vdd ibias_open 10u
rb_open vdd ibias_open 3meg
vphi2_open phi2_open_source 0 {vdd}
rphi2_open phi2_open_source phi2_open 1k
Xcopy_open vdd 0 ibias_open vreset_open 0 phi2_open 0 0 0 vmem_open vmem_open n_open s_open integrator_copy
ccomparator_open vmem_open 0 20f
rheld_n_open vmem_open n_open 1g noisy=0
rheld_s_open vreset_open s_open 1g noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* X at the end of phase 1, S at the end of phase 2, and N against S at the end of reset,
* from 1 kHz. rioneuron.noise_post weights each spectrum by what the offset storage
* leaves of it after 16 and 95 cycles.
noise v(xcopy_hold.xcharge.x) vref_hold dec 20 1k 10g
setplot noise1
wrdata noise_x.txt onoise_spectrum
noise v(s_integrate) vref_integrate dec 20 1k 10g
setplot noise3
wrdata noise_s.txt onoise_spectrum
noise v(n_reset,s_reset) vref_reset dec 20 1k 10g
setplot noise5
wrdata noise_caz.txt onoise_spectrum

ac lin 1 100k 100k
wrdata noise_carry.txt v(vmem_carry) v(vreset_carry) v(vmem_open) v(vreset_open)
.endc

.end
