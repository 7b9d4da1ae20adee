# Included file of library.toml
[library]
cells = ["BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_SL"]
