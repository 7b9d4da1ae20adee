# A cell of a kind that cells/cells.toml neither describes nor names as phase 2
[library]
cells = ["INVx1_ASAP7_75t_SL", "NOKIND9_ASAP7_75t_R"]
