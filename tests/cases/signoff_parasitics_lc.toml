# a sign-off configuration that names parasitics that Magic does not extract
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]
layout = "build/ltsa/ltsa.gds"
schematic = "build/ltsa/ltsa.spice"

[[cell]]
name = "ltsa"
parasitics = "lc"
