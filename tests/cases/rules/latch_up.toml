# Cases of checks/latch_up.py, in micrometres. A case draws its shapes in
# order, a part standing for its shapes, and the script must give the
# verdict and the figures.

[parts]
substrate_tie = [
    { layer = "Activ", box = [0, 0, 1, 10] },
    { layer = "pSD", box = [-0.1, -0.1, 1.1, 10.1] },
    { layer = "Cont", box = [0.42, 4.92, 0.58, 5.08] },
    { layer = "Metal1", box = [0.3, 4.8, 0.7, 5.2] },
]
small_tie = [
    { layer = "Activ", box = [0, 0, 1, 1] },
    { layer = "pSD", box = [-0.1, -0.1, 1.1, 1.1] },
    { layer = "Cont", box = [0.42, 0.42, 0.58, 0.58] },
    { layer = "Metal1", box = [0.3, 0.3, 0.7, 0.7] },
]
well_tie = [
    { layer = "NWell", box = [-1, -1, 25, 11] },
    { layer = "Activ", box = [0, 0, 1, 10] },
    { layer = "Cont", box = [0.42, 4.92, 0.58, 5.08] },
    { layer = "Metal1", box = [0.3, 4.8, 0.7, 5.2] },
]

[[case]]
name = "lu_b_just_inside"
about = "the far edge of an N+ area 19.950 um from the tie"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [10, 0, 20.95, 10] },
]
verdict = "pass"
figures = { "LU.a" = "none", "LU.b" = 19.95 }

[[case]]
name = "lu_b_just_past"
about = "the far edge of an N+ area 20.050 um from the tie"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [10, 0, 21.05, 10] },
]
verdict = "fail"
figures = { "LU.b" = 20.05 }

[[case]]
name = "lu_b_diagonal_inside"
about = "the far corner of an N+ area 11.97 um right of and 15.96 um above the tie's corner, 19.950 um by Pythagoras"
shapes = [
    { part = "small_tie" },
    { layer = "Activ", box = [5, 5, 12.97, 16.96] },
]
verdict = "pass"
figures = { "LU.b" = 19.95 }

[[case]]
name = "lu_b_diagonal_past"
about = "the far corner 12.03 um right of and 16.04 um above the tie's corner, 20.050 um"
shapes = [
    { part = "small_tie" },
    { layer = "Activ", box = [5, 5, 13.03, 17.04] },
]
verdict = "fail"
figures = { "LU.b" = 20.05 }

[[case]]
name = "lu_b_uncontacted_tie"
about = "a pSD Activ beside the N+ area without a contact, and the contacted tie 25 um from its far edge"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [10, 0, 26, 10] },
    { layer = "Activ", box = [27, 0, 28, 10] },
    { layer = "pSD", box = [26.9, -0.1, 28.1, 10.1] },
    { layer = "Metal1", box = [27.3, 4.8, 27.7, 5.2] },
]
verdict = "fail"
figures = { "LU.b" = 25.0 }

[[case]]
name = "lu_b_tie_without_metal"
about = "a contacted pSD Activ beside the N+ area whose contact has no Metal1"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [10, 0, 26, 10] },
    { layer = "Activ", box = [27, 0, 28, 10] },
    { layer = "pSD", box = [26.9, -0.1, 28.1, 10.1] },
    { layer = "Cont", box = [27.42, 4.92, 27.58, 5.08] },
]
verdict = "fail"
figures = { "LU.b" = 25.0 }

[[case]]
name = "lu_b_no_tie"
about = "an N+ area and no tie at all"
shapes = [{ layer = "Activ", box = [0, 0, 5, 5] }]
verdict = "fail"
figures = { "LU.b" = "no_tie" }

[[case]]
name = "lu_b_far_area_first"
about = "two N+ areas, 20.050 and 18.439 um from the tie at their far corners, the farther drawn first"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [5, 0, 21.05, 10] },
    { layer = "Activ", box = [5, 12, 15, 22] },
]
verdict = "fail"
figures = { "LU.b" = 20.05 }

[[case]]
name = "lu_b_far_area_second"
about = "the same two N+ areas, the farther drawn second"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [5, 12, 15, 22] },
    { layer = "Activ", box = [5, 0, 21.05, 10] },
]
verdict = "fail"
figures = { "LU.b" = 20.05 }

[[case]]
name = "lu_b_near_tie_first"
about = "an N+ area from 10 to 30 um between ties at 1 and 40 um, the nearer of which is 19.5 um from its midpoint, the left tie drawn first"
shapes = [
    { part = "substrate_tie" },
    { layer = "Activ", box = [10, 0, 30, 10] },
    { layer = "Activ", box = [40, 0, 41, 10] },
    { layer = "pSD", box = [39.9, -0.1, 41.1, 10.1] },
    { layer = "Cont", box = [40.42, 4.92, 40.58, 5.08] },
    { layer = "Metal1", box = [40.3, 4.8, 40.7, 5.2] },
]
verdict = "pass"
figures = { "LU.b" = 19.5 }

[[case]]
name = "lu_b_near_tie_second"
about = "the same area and ties, the right tie drawn first"
shapes = [
    { layer = "Activ", box = [40, 0, 41, 10] },
    { layer = "pSD", box = [39.9, -0.1, 41.1, 10.1] },
    { layer = "Cont", box = [40.42, 4.92, 40.58, 5.08] },
    { layer = "Metal1", box = [40.3, 4.8, 40.7, 5.2] },
    { layer = "Activ", box = [10, 0, 30, 10] },
    { part = "substrate_tie" },
]
verdict = "pass"
figures = { "LU.b" = 19.5 }

[[case]]
name = "lu_a_just_inside"
about = "the far edge of a P+ area in NWell 19.950 um from the well tie"
shapes = [
    { part = "well_tie" },
    { layer = "Activ", box = [10, 0, 20.95, 10] },
    { layer = "pSD", box = [9.9, -0.1, 21.05, 10.1] },
]
verdict = "pass"
figures = { "LU.a" = 19.95, "LU.b" = "none" }

[[case]]
name = "lu_a_just_past"
about = "the far edge of a P+ area in NWell 20.050 um from the well tie"
shapes = [
    { part = "well_tie" },
    { layer = "Activ", box = [10, 0, 21.05, 10] },
    { layer = "pSD", box = [9.9, -0.1, 21.15, 10.1] },
]
verdict = "fail"
figures = { "LU.a" = 20.05 }

[[case]]
name = "no_diffusion"
about = "Metal1 alone"
shapes = [{ layer = "Metal1", box = [0, 0, 5, 5] }]
verdict = "pass"
figures = { "LU.a" = "none", "LU.b" = "none" }
