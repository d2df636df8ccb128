# edits of built cells: move, delete and clear pick a unit by its group ("dummy" and "corner" for
# the ring), in column-then-row order; moves are in nm and drawn boxes in um; clear takes the layer in
# the unit's pitch from its lower left corner, or with below in the strip of that height under the unit;
# misses are matched one to one, in any order

[[case]]
name = "clean_two_groups"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
summary = ["worst offset 0.000 nm", "20 dummies around 16 active units", "largest contact gap"]
misses = []

[[case]]
name = "offset_1nm_in_x"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
move = [{unit = "a", nth = 0, by = [1, 0]}]
misses = ["centroid: group a is off the grid centre by (0.250, 0.000) nm"]

[[case]]
name = "offset_1nm_in_y"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
move = [{unit = "b", nth = 3, by = [0, -1]}]
misses = ["centroid: group b is off the grid centre by (0.000, -0.083) nm"]

[[case]]
name = "hand_calculation_x"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
move = [{unit = "a", nth = 2, by = [8, 0]}]
summary = ["worst offset 2.000 nm (group a)"]
misses = ["centroid: group a is off the grid centre by (2.000, 0.000) nm"]

[[case]]
name = "hand_calculation_y"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
move = [{unit = "b", nth = 5, by = [0, 36]}]
summary = ["worst offset 3.000 nm (group b)"]
misses = ["centroid: group b is off the grid centre by (0.000, 3.000) nm"]

[[case]]
name = "worst_group_b_second"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
move = [{unit = "a", nth = 1, by = [4, 0]}, {unit = "b", nth = 1, by = [0, 24]}]
summary = ["worst offset 2.000 nm (group b)"]
misses = ["centroid: group a is off the grid centre by (1.000, 0.000) nm",
          "centroid: group b is off the grid centre by (0.000, 2.000) nm"]

[[case]]
name = "worst_group_a_first"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
move = [{unit = "a", nth = 1, by = [8, 0]}, {unit = "b", nth = 1, by = [0, 12]}]
summary = ["worst offset 2.000 nm (group a)"]
misses = ["centroid: group a is off the grid centre by (2.000, 0.000) nm",
          "centroid: group b is off the grid centre by (0.000, 1.000) nm"]

[[case]]
name = "single_group_mim_moved"
cell = "jc_mimarray_u2x2_r2c2_cc"
rules = ["centroid"]
move = [{unit = "bot", nth = 0, by = [0, 1]}]
misses = ["centroid: group bot is off the grid centre by (0.000, 0.250) nm"]

[[case]]
name = "single_group_mos_moved"
cell = "jc_mosarray_n_w1l0p5_r2c2"
rules = ["centroid"]
move = [{unit = "gate", nth = 3, by = [1, 0]}]
misses = ["centroid: group gate is off the grid centre by (0.250, 0.000) nm"]

[[case]]
name = "clean_single_group_mos"
cell = "jc_mosarray_n_w1l0p5_r2c2"
summary = ["worst offset 0.000 nm (group gate)", "12 dummies around 4 active units"]
misses = []

[[case]]
name = "side_dummy_missing"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["dummy_ring"]
delete = [{unit = "dummy", nth = 3}]
misses = ["dummy_ring: no dummy beside an active unit", "dummy_ring: 19 dummies, cells.toml implies 20"]

[[case]]
name = "corner_dummy_missing"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["dummy_ring"]
delete = [{unit = "corner", nth = 0}]
misses = ["dummy_ring: no dummy beside an active unit", "dummy_ring: 19 dummies, cells.toml implies 20"]

[[case]]
name = "corner_dummy_missing_mos"
cell = "jc_mosarray_n_w1l0p5_r2c2"
rules = ["dummy_ring"]
delete = [{unit = "corner", nth = 0}]
misses = ["dummy_ring: no dummy beside an active unit", "dummy_ring: 11 dummies, cells.toml implies 12"]

[[case]]
name = "active_unit_missing"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
delete = [{unit = "a", nth = 0}]
misses = ["centroid: group a has 3 units, cells.toml gives 4", "centroid: group a is off the grid centre"]

[[case]]
name = "active_unit_missing_leaves_a_hole"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["dummy_ring"]
delete = [{unit = "b", nth = 4}]
misses = ["dummy_ring: no dummy beside an active unit", "dummy_ring: group b has 11 units, cells.toml gives 12"]

[[case]]
name = "unit_reaches_no_port"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
clear = [{layer = "via2", unit = "b", nth = 2}]
misses = ["centroid: a unit terminal reaches no port", "centroid: group b has 11 units, cells.toml gives 12",
          "centroid: group b is off the grid centre"]

[[case]]
name = "mos_gate_reaches_no_port"
cell = "jc_mosarray_n_w1l0p5_r2c2"
rules = ["centroid"]
clear = [{layer = "via1", unit = "gate", nth = 1}]
misses = ["centroid: a unit terminal reaches no port", "centroid: group gate has 3 units, cells.toml gives 4",
          "centroid: group gate is off the grid centre"]

[[case]]
name = "group_buses_shorted"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
draw = [{layer = "met3", box = [-2.0, -3.5, -1.5, -2.0]}]
misses = [{holds = "centroid: a unit terminal reaches several ports (a,b, top)", times = 16},
          "centroid: group a has 0 units, cells.toml gives 4", "centroid: group b has 0 units, cells.toml gives 12"]

[[case]]
name = "capm_on_wrong_datatype"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["centroid"]
retype = {from = [89, 44], to = [89, 20]}
error = "no units found"

[[case]]
name = "capm_on_wrong_datatype_dummy_ring"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["dummy_ring"]
retype = {from = [89, 44], to = [89, 20]}
error = "no units found"

[[case]]
name = "poly_on_wrong_datatype"
cell = "jc_mosarray_n_w1l0p5_r2c2"
rules = ["centroid"]
retype = {from = [66, 20], to = [66, 0]}
error = "no units found"

[[case]]
name = "labels_on_wrong_datatype"
cell = "jc_mimarray_u2x2_r2c2_cc"
rules = ["centroid"]
retype = {from = [70, 5], to = [70, 6]}
misses = ["centroid: a unit terminal reaches no port", "centroid: a unit terminal reaches no port",
          "centroid: a unit terminal reaches no port", "centroid: a unit terminal reaches no port",
          "centroid: group bot has 0 units, cells.toml gives 4"]

[[case]]
name = "tap_on_wrong_datatype"
cell = "jc_guardring_ptap_w6h4_r0p5"
retype = {from = [65, 44], to = [65, 20]}
error = "no tap shapes"

[[case]]
name = "empty_layout"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
empty = true
error = "no units found"

[[case]]
name = "empty_ring"
cell = "jc_guardring_ptap_w6h4_r0p5"
empty = true
error = "no tap shapes"

[[case]]
name = "missing_file"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
missing = true
error = "no layout at"

[[case]]
name = "garbled_file"
cell = "jc_guardring_ptap_w6h4_r0p5"
garble = "GDSII? not really\n"
error = "cannot be read"

[[case]]
name = "dummy_moved_off_grid"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
rules = ["dummy_ring"]
move = [{unit = "dummy", nth = 3, by = [200, 0]}]
misses = ["dummy_ring: a unit is off the array grid", "dummy_ring: no dummy beside an active unit"]

# at 1 um the dummy's top plate strap no longer meets its pad, so the dummy reaches no port and is lost
[[case]]
name = "dummy_moved_off_its_strap"
cell = "jc_mimarray_u5x5_r4c4_cc_a4b12"
move = [{unit = "dummy", nth = 3, by = [1000, 0]}]
misses = ["centroid: a unit terminal reaches no port", "dummy_ring: a unit terminal reaches no port",
          "dummy_ring: no dummy beside an active unit", "dummy_ring: 19 dummies, cells.toml implies 20"]

[[case]]
name = "clean_mirror"
cell = "jc_mirror_p_w1l1_f2_2to2_cc_r2"
summary = ["worst offset 0.000 nm", "12 dummies around 4 active units", "largest contact gap"]
misses = []

[[case]]
name = "mirror_output_moved_1nm"
cell = "jc_mirror_p_w1l1_f2_2to2_cc_r2"
rules = ["centroid"]
move = [{unit = "out", nth = 0, by = [0, 1]}]
misses = ["centroid: group out is off the grid centre by (0.000, 0.500) nm"]

[[case]]
name = "interdigitated_mirror_takes_no_centroid_rule"
cell = "jc_mirror_n_w1l1_f2_1to2_id"
summary = ["dummy_ring: pass, 12 dummies around 3 active units"]
misses = []

[[case]]
name = "interdigitated_mirror_corner_dummy_missing"
cell = "jc_mirror_n_w1l1_f2_1to2_id"
delete = [{unit = "corner", nth = 0}]
misses = ["dummy_ring: no dummy beside an active unit", "dummy_ring: 11 dummies, cells.toml implies 12"]

[[case]]
name = "pair_unit_moved_1nm"
cell = "jc_pair_n_w1l1_f2_abba"
rules = ["centroid"]
move = [{unit = "db", nth = 1, by = [1, 0]}]
misses = ["centroid: group db is off the grid centre by (0.500, 0.000) nm"]

[[case]]
name = "pair_drain_reaches_no_port"
cell = "jc_pair_n_w1l1_f2_abba"
rules = ["centroid", "dummy_ring"]
clear = [{layer = "via1", unit = "da", nth = 0, below = 2.0}]
misses = ["centroid: a unit terminal reaches no port", "centroid: group da has 1 units, cells.toml gives 2",
          "centroid: group da is off the grid centre",
          "dummy_ring: a unit terminal reaches no port", "dummy_ring: group da has 1 units, cells.toml gives 2",
          "dummy_ring: no dummy beside an active unit",
          {holds = "dummy_ring: a dummy is not beside any active unit", times = 3}]

[[case]]
name = "capswitch_takes_the_ring_rule_alone"
cell = "jc_capswitch_w1l0p5_f1_p0p42l1"
summary = ["guard_ring: pass"]
misses = []
