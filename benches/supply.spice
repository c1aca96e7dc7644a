* bench supply: source impedance and on-chip decoupling, shared by the benches

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
cdecouple vdd 0 1n
