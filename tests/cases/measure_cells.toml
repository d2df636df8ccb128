kit = "sky130A"

[[cell]]
primitive = "mimarray"
unit = [9, 9]
rows = 6
columns = 10
groups = [{name = "bot", units = 60}]

[[cell]]
primitive = "mimarray"
unit = [5, 5]
rows = 4
columns = 4
groups = [{name = "a", units = 4}, {name = "b", units = 12}]

[[cell]]
primitive = "mimarray"
unit = [4, 4]
rows = 4
columns = 8
groups = [{name = "a", units = 8}, {name = "b", units = 24}]

[[cell]]
primitive = "mosarray"
device = "nfet"
w = 10
l = 10
rows = 5
columns = 7

[[cell]]
primitive = "mosarray"
device = "nfet"
w = 5
l = 4
rows = 4
columns = 4

[[cell]]
primitive = "guardring"
type = "ptap"
inner = [20, 10]
ring_width = 0.5
