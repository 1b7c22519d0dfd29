# The bank of 16 columns extracted with wire resistance, for the rails test; the project's configuration keeps "c".
include = "signoff/kedcol.limits.toml"
name = "kedcol"

[library]
cells = ["kedcol_bank16"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "kedcol_bank16"
parasitics = "rc"
