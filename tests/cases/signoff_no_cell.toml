# a sign-off configuration with no [[cell]] entry, so that ltsa is extracted with capacitance only
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]
layout = "build/ltsa/ltsa.gds"
schematic = "build/ltsa/ltsa.spice"
