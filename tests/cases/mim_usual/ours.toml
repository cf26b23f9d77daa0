include = "signoff/drystac.limits.toml"
name = "mim_ours"

[library]
cells = ["mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8", "mim_array_w4p2_l4p2_C1x1_C4x2"]
layout = "build/mim_ours/gds/{cell}.gds"
schematic = "build/mim_ours/spice/{cell}.spice"

[[bench]]
name = "mim_bank"
deck = "benches/mim_bank.sp"

[[bench]]
name = "mim_pair"
deck = "benches/mim_pair.sp"
