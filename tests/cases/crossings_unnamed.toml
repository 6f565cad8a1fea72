# crossings_unnamed.toml: the second corner lost its name

[[corner]]
name    = "ss_cold_dvdd_high"
process = "ss"
vdd     = 1.98
temp    = -40

[[corner]]
process = "ff"
vdd     = 1.62
temp    = 125

[[bench]]
name = "pedestal"
deck = "benches/pedestal.sp"
