* Integrator amplifier with its bias

.include bias.spice
.include ota.spice

.subckt ota_core vdd vss ibias inp inn out
Xbias vdd vss ibias vbn vbp vbc bias
Xota vdd vss inp inn out vbn vbp vbc ota
.ends ota_core
