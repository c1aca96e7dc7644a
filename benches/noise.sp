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

.control
set num_threads=1

* X at the end of phase 1, S at the end of phase 2, and N against S at the end of reset.
* The sweep starts at 100 kHz because slower noise is common to the reset and the 16
* cycles after it, so the offset storage removes it.
noise v(xcopy_hold.xcharge.x) vref_hold dec 20 100k 10g
noise v(s_integrate) vref_integrate dec 20 100k 10g
noise v(n_reset,s_reset) vref_reset dec 20 100k 10g
let x_sample_uv = 1e6*noise2.onoise_total
let s_integrate_uv = 1e6*noise4.onoise_total
let caz_sample_uv = 1e6*noise6.onoise_total

* Every cycle X carries its own sample and the level of S onto Cf, so both reach the
* membrane scaled by 120/150.
let cycle_uv = 0.8*sqrt(x_sample_uv^2 + s_integrate_uv^2)

* The Caz sample stays until the next reset and X carries it over every cycle, so it
* adds up linearly, while the per-cycle terms add as independent samples.
let sixteen_uv = sqrt(16*cycle_uv^2 + (16*0.8*caz_sample_uv)^2)

* the same sum over the 95-cycle fire-free run of the 100-cycle pattern
let run_uv = sqrt(95*cycle_uv^2 + (95*0.8*caz_sample_uv)^2)
echo "x_sample_uv = $&x_sample_uv"
echo "s_integrate_uv = $&s_integrate_uv"
echo "caz_sample_uv = $&caz_sample_uv"
echo "cycle_uv = $&cycle_uv"
echo "sixteen_uv = $&sixteen_uv"
echo "run_uv = $&run_uv"
.endc

.end
