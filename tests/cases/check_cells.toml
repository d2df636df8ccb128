kit = "sky130A"

[[cell]]
primitive = "mimarray"
unit = [5, 5]
rows = 4
columns = 4
groups = [{name = "a", units = 4}, {name = "b", units = 12}]

[[cell]]
primitive = "mimarray"
unit = [2, 2]
rows = 2
columns = 2
groups = [{name = "bot", units = 4}]

[[cell]]
primitive = "mosarray"
device = "nfet"
w = 1
l = 0.5
rows = 2
columns = 2

[[cell]]
primitive = "guardring"
type = "ptap"
inner = [6, 4]
ring_width = 0.5

[[cell]]
primitive = "mirror"
device = "pfet"
w = 1
l = 1
fingers = 2
units = [2, 2]
pattern = "common-centroid"
rows = 2

[[cell]]
primitive = "mirror"
device = "nfet"
w = 1
l = 1
fingers = 2
units = [1, 2]
pattern = "interdigitated"

[[cell]]
primitive = "pair"
device = "nfet"
w = 1
l = 1
fingers = 2
pattern = "abba"

[[cell]]
primitive = "capswitch"
w = 1
l = 0.5
fingers = 1
pull_up = [0.42, 1]
