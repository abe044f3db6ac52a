# a sign-off configuration whose [[cell]] entry is cut short
include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]

[[cell]]
name = "ltsa
parasitics = "rc"
