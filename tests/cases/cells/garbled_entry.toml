# A [library] cells entry that is not a cell name
[library]
cells = ["INVx1_ASAP7_75t_SL", 7]
