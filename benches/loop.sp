Integrator loop gain in the integrate, hold and reset phases

.include benches/integrator_copy.spice

vdd vdd 0 {vdd}

* Each phase has its own copy of the integrator with the switches held static. The loop is
* opened between the amplifier output (out) and vmem by a series source and a shunt
* current source, which are driven in turn.
* In integrate and hold, N and S have no DC path, so 1 Gohm resistors (corner near 200 Hz,
* below the sweep) stand in for the charge they hold.

* integrate
vref_integrate vref_integrate 0 0.6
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
Xcopy_integrate vdd 0 ibias_integrate vreset_integrate phi1_integrate phi2_integrate phi1e_integrate phi2e_integrate reset_integrate out_integrate vmem_integrate n_integrate s_integrate integrator_copy
vprobe_integrate vmem_integrate out_integrate dc 0 ac 1
iprobe_integrate 0 vmem_integrate dc 0 ac 0
ccomparator_integrate vmem_integrate 0 20f
cprobe_integrate vmem_integrate 0 10f
rheld_n_integrate vmem_integrate n_integrate 1g
rheld_s_integrate vreset_integrate s_integrate 1g

* hold
vref_hold vref_hold 0 0.6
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
Xcopy_hold vdd 0 ibias_hold vreset_hold phi1_hold phi2_hold phi1e_hold phi2e_hold reset_hold out_hold vmem_hold n_hold s_hold integrator_copy
vprobe_hold vmem_hold out_hold dc 0 ac 1
iprobe_hold 0 vmem_hold dc 0 ac 0
ccomparator_hold vmem_hold 0 20f
cprobe_hold vmem_hold 0 10f
rheld_n_hold vmem_hold n_hold 1g
rheld_s_hold vreset_hold s_hold 1g

* reset
vref_reset vref_reset 0 0.6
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
Xcopy_reset vdd 0 ibias_reset vreset_reset phi1_reset phi2_reset phi1e_reset phi2e_reset reset_reset out_reset vmem_reset n_reset s_reset integrator_copy
vprobe_reset vmem_reset out_reset dc 0 ac 1
iprobe_reset 0 vmem_reset dc 0 ac 0
ccomparator_reset vmem_reset 0 20f
cprobe_reset vmem_reset 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 10k 10g
wrdata loop_voltage.txt v(out_integrate) v(vmem_integrate) v(out_hold) v(vmem_hold) v(out_reset) v(vmem_reset)

* current injection
alter @vprobe_integrate[acmag]=0
alter @vprobe_hold[acmag]=0
alter @vprobe_reset[acmag]=0
alter @iprobe_integrate[acmag]=1
alter @iprobe_hold[acmag]=1
alter @iprobe_reset[acmag]=1
ac dec 40 10k 10g
wrdata loop_current.txt i(vprobe_integrate) i(vprobe_hold) i(vprobe_reset)
.endc

.end
