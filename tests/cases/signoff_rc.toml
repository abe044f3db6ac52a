# a sign-off configuration that extracts ltsa with wire resistance
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]
layout = "build/ltsa/ltsa.gds"
schematic = "build/ltsa/ltsa.spice"

[[cell]]
name = "ltsa"
parasitics = "rc"
