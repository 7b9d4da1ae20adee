# Cells of a configuration: two kinds that cells/cells.toml describes, one
# of phase 2 and one repeated by the included file
include = "tests/cases/cells/library_included.toml"

[library]
cells = ["INVx1_ASAP7_75t_SL", "DFFHQNx1_ASAP7_75t_L", "NAND2xp33_ASAP7_75t_R"]
