# crossings_config.toml: three corners among other tables

include = "signoff/escrow_hold.toml"
name    = "escrow_hold"

[vars]
pedestal_deck = "benches/pedestal.sp"

[[corner]]
name    = "ss_cold_dvdd_high"
process = "ss"
vdd     = 1.98
temp    = -40
params  = {avdd = 3.6}

[[bench]]
name = "pedestal"
deck = "$pedestal_deck"

[[corner]]
# name = "ss_cold_dvdd_low"
name    = "ff_hot_dvdd_low"   # after the commented one
process = "ff"
vdd     = 1.62
temp    = 125
params  = {avdd = 3.0}

[[corner]]
process = "tt"
name    = "tt_dvdd_low"
vdd     = 1.62
temp    = 27
