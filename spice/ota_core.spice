* Integrator amplifier with its bias

.include bias.spice
.include ota.spice

.subckt ota_core vdd vss ibias inp inn out
Xbias vdd vss ibias vbn vbr vbo vbt vbc bias
Xota vdd vss inp inn out vbn vbr vbo vbt vbc ota
.ends ota_core
