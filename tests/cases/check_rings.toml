# rings drawn by the test, in um: tap, li1 and met1 loops, licon and mcon cuts of 0.17 um at a 0.34 um pitch
# along every side; a gap is cut into one contact row at a distance along its side from the hole's corner

[[ring]]
name = "clean"
summary = ["largest contact gap 0.170 um"]
misses = []

[[ring]]
name = "gap_just_over_beside_just_under"
gaps = [{contact = "licon", side = "bottom", at = 3.0, length = 2.005},
        {contact = "licon", side = "bottom", at = 12.0, length = 1.995}]
summary = ["largest contact gap 2.005 um"]
misses = ["licon gap of 2.005 um on the bottom side"]

[[ring]]
name = "gap_at_the_limit"
gaps = [{contact = "mcon", side = "left", at = 1.0, length = 2.0}]
summary = ["largest contact gap 2.000 um"]
misses = []

[[ring]]
name = "wider_gap_second"
gaps = [{contact = "mcon", side = "top", at = 2.0, length = 2.1},
        {contact = "licon", side = "right", at = 1.0, length = 2.3}]
summary = ["largest contact gap 2.300 um"]
misses = ["mcon gap of 2.100 um on the top side", "licon gap of 2.300 um on the right side"]

[[ring]]
name = "wider_gap_first"
gaps = [{contact = "mcon", side = "top", at = 2.0, length = 2.3},
        {contact = "licon", side = "right", at = 1.0, length = 2.1}]
summary = ["largest contact gap 2.300 um"]
misses = ["mcon gap of 2.300 um on the top side", "licon gap of 2.100 um on the right side"]

[[ring]]
name = "gap_at_a_corner"
gaps = [{contact = "licon", side = "left", at = 0.0, length = 2.05}]
misses = ["licon gap of 2.050 um on the left side"]

[[ring]]
name = "tap_segment_cut"
cuts = [{layer = "tap", side = "right", at = 3.0, length = 1.0}]
misses = ["no closed tap ring"]

[[ring]]
name = "li1_segment_cut"
cuts = [{layer = "li1", side = "top", at = 5.0, length = 1.0}]
misses = ["li1 does not close a loop over the ring"]

[[ring]]
name = "met1_segment_cut"
cuts = [{layer = "met1", side = "bottom", at = 5.0, length = 0.5}]
misses = ["met1 does not close a loop over the ring"]

[[ring]]
name = "device_inside"
devices = [{layer = "diff", box = [2, 2, 4, 3]}, {layer = "capm", box = [8, 4, 10, 6]}]
misses = []

[[ring]]
name = "diffusion_outside"
devices = [{layer = "diff", box = [-4, 2, -2, 3]}]
misses = ["diff outside the ring's hole"]

[[ring]]
name = "capm_across_the_ring"
devices = [{layer = "capm", box = [18, 4, 22, 6]}]
misses = ["capm outside the ring's hole"]

[[ring]]
name = "second_ring"
rings = 2
misses = ["one of several closed tap rings", "one of several closed tap rings"]
