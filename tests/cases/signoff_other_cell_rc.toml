# a sign-off configuration whose only [[cell]] entry with parasitics is of another cell
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa", "clsa"]
layout = "build/{cell}/{cell}.gds"
schematic = "build/{cell}/{cell}.spice"

[[cell]]
name = "clsa"
parasitics = "rc"
