* Synapse array and trim DAC stand-ins for the integrator benches

* 8 synapses of 15 units
.subckt synapse_load x plates
Xunits0 x plates integrator_ten_units
Xunits1 x plates integrator_ten_units
Xunits2 x plates integrator_ten_units
Xunits3 x plates integrator_ten_units
Xunits4 x plates integrator_ten_units
Xunits5 x plates integrator_ten_units
Xunits6 x plates integrator_ten_units
Xunits7 x plates integrator_ten_units
Xunits8 x plates integrator_ten_units
Xunits9 x plates integrator_ten_units
Xunits10 x plates integrator_ten_units
Xunits11 x plates integrator_ten_units
.ends synapse_load

* trim DAC, about 0.44 pF
.subckt trim_load s vss
Xunits0 s vss integrator_ten_units
Xunits1 s vss integrator_ten_units
Xunits2 s vss integrator_ten_units
Xunits3 s vss integrator_ten_units
XC0 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7 s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends trim_load
