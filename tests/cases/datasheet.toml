# Made-up configuration for the datasheet table test; paths are from the project's root.

include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "ota_core"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "trim"
command = "python3 -m rioneuron.trim_bench"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[spec]]
name = "noise_reset_sample"
figure = "noise.caz_sample_uv"
max = 100
unit = "uV"
about = "Noise frozen on Caz"

[[spec]]
name = "noise_carry"
figure = "noise.carry"
stretch = true
about = "Carry of X onto Cf"

[[spec]]
name = "noise_reset_sample_run"
figure = "noise.caz_run_uv"
stretch = true
unit = "uV"
about = "Noise frozen on Caz, after 95 cycles"
