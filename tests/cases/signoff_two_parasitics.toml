# a sign-off configuration with two [[cell]] entries of ltsa that disagree on the parasitics
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]
layout = "build/ltsa/ltsa.gds"
schematic = "build/ltsa/ltsa.spice"

[[cell]]
name = "ltsa"
parasitics = "rc"

[[cell]]
name = "ltsa"
parasitics = "c"
