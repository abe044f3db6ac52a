# a sign-off configuration that sets the parasitics for every cell of the library
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]
layout = "build/ltsa/ltsa.gds"
schematic = "build/ltsa/ltsa.spice"
parasitics = "rc"

[[cell]]
name = "ltsa"
ports = "bl blb outp outn clk en vdd vss"
