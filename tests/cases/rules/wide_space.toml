# Cases of checks/wide_space.py, in micrometres: a wide line from x = 0 and
# a neighbour beside it over the same run. Each rule has a case at its space
# and one a grid step under it, both with the width and the run a grid step
# over their thresholds, and cases with the width or the run at the
# threshold, where the rule does not apply.

[[case]]
name = "m1e_at_the_space"
about = "Metal1 0.305 um wide over 1.005 um, a neighbour 0.220 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 0.305, 1.005] },
    { layer = "Metal1", box = [0.525, 0, 0.725, 1.005] },
]
verdict = "pass"
figures = { "M1.e" = 0.22, "M1.f" = "none", "TM2.bR" = "none" }

[[case]]
name = "m1e_just_past"
about = "the same with the neighbour 0.215 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 0.305, 1.005] },
    { layer = "Metal1", box = [0.52, 0, 0.72, 1.005] },
]
verdict = "fail"
figures = { "M1.e" = 0.215 }

[[case]]
name = "m1e_width_at_the_threshold"
about = "Metal1 0.300 um wide, a neighbour 0.215 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 0.3, 1.005] },
    { layer = "Metal1", box = [0.515, 0, 0.715, 1.005] },
]
verdict = "pass"
figures = { "M1.e" = "none" }

[[case]]
name = "m1e_run_at_the_threshold"
about = "Metal1 0.305 um wide over a run of 1.000 um, a neighbour 0.215 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 0.305, 1.0] },
    { layer = "Metal1", box = [0.52, 0, 0.72, 1.0] },
]
verdict = "pass"
figures = { "M1.e" = "none" }

[[case]]
name = "m1e_nearer_neighbour_second"
about = "neighbours 0.250 um left and 0.215 um right of a wide Metal1 line, the left drawn first"
shapes = [
    { layer = "Metal1", box = [0, 0, 0.305, 1.005] },
    { layer = "Metal1", box = [-0.45, 0, -0.25, 1.005] },
    { layer = "Metal1", box = [0.52, 0, 0.72, 1.005] },
]
verdict = "fail"
figures = { "M1.e" = 0.215 }

[[case]]
name = "m1e_nearer_neighbour_first"
about = "the same, the right neighbour drawn first"
shapes = [
    { layer = "Metal1", box = [0.52, 0, 0.72, 1.005] },
    { layer = "Metal1", box = [-0.45, 0, -0.25, 1.005] },
    { layer = "Metal1", box = [0, 0, 0.305, 1.005] },
]
verdict = "fail"
figures = { "M1.e" = 0.215 }

[[case]]
name = "m1f_at_the_space"
about = "Metal1 10.005 um wide over 10.005 um, a neighbour 0.600 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal1", box = [10.605, 0, 10.805, 10.005] },
]
verdict = "pass"
figures = { "M1.e" = 0.6, "M1.f" = 0.6 }

[[case]]
name = "m1f_just_past"
about = "the same with the neighbour 0.595 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal1", box = [10.6, 0, 10.8, 10.005] },
]
verdict = "fail"
figures = { "M1.e" = 0.595, "M1.f" = 0.595 }

[[case]]
name = "m1f_width_at_the_threshold"
about = "Metal1 10.000 um wide, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 10.0, 10.005] },
    { layer = "Metal1", box = [10.595, 0, 10.795, 10.005] },
]
verdict = "pass"
figures = { "M1.e" = 0.595, "M1.f" = "none" }

[[case]]
name = "m1f_run_at_the_threshold"
about = "Metal1 10.005 um wide over a run of 10.000 um, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal1", box = [0, 0, 10.005, 10.0] },
    { layer = "Metal1", box = [10.6, 0, 10.8, 10.0] },
]
verdict = "pass"
figures = { "M1.e" = 0.595, "M1.f" = "none" }

[[case]]
name = "m2e_at_the_space"
about = "Metal2 0.395 um wide over 1.005 um, a neighbour 0.240 um away"
shapes = [
    { layer = "Metal2", box = [0, 0, 0.395, 1.005] },
    { layer = "Metal2", box = [0.635, 0, 0.835, 1.005] },
]
verdict = "pass"
figures = { "M2.e" = 0.24, "M2.f" = "none", "M3.e" = "none" }

[[case]]
name = "m2e_just_past"
about = "the same with the neighbour 0.235 um away"
shapes = [
    { layer = "Metal2", box = [0, 0, 0.395, 1.005] },
    { layer = "Metal2", box = [0.63, 0, 0.83, 1.005] },
]
verdict = "fail"
figures = { "M2.e" = 0.235 }

[[case]]
name = "m2e_width_at_the_threshold"
about = "Metal2 0.390 um wide, a neighbour 0.235 um away"
shapes = [
    { layer = "Metal2", box = [0, 0, 0.39, 1.005] },
    { layer = "Metal2", box = [0.625, 0, 0.825, 1.005] },
]
verdict = "pass"
figures = { "M2.e" = "none" }

[[case]]
name = "m2e_run_at_the_threshold"
about = "Metal2 0.395 um wide over a run of 1.000 um, a neighbour 0.235 um away"
shapes = [
    { layer = "Metal2", box = [0, 0, 0.395, 1.0] },
    { layer = "Metal2", box = [0.63, 0, 0.83, 1.0] },
]
verdict = "pass"
figures = { "M2.e" = "none" }

[[case]]
name = "m4f_at_the_space"
about = "Metal4 10.005 um wide over 10.005 um, a neighbour 0.600 um away"
shapes = [
    { layer = "Metal4", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal4", box = [10.605, 0, 10.805, 10.005] },
]
verdict = "pass"
figures = { "M4.e" = 0.6, "M4.f" = 0.6 }

[[case]]
name = "m4f_just_past"
about = "the same with the neighbour 0.595 um away"
shapes = [
    { layer = "Metal4", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal4", box = [10.6, 0, 10.8, 10.005] },
]
verdict = "fail"
figures = { "M4.f" = 0.595 }

[[case]]
name = "m4f_width_at_the_threshold"
about = "Metal4 10.000 um wide, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal4", box = [0, 0, 10.0, 10.005] },
    { layer = "Metal4", box = [10.595, 0, 10.795, 10.005] },
]
verdict = "pass"
figures = { "M4.e" = 0.595, "M4.f" = "none" }

[[case]]
name = "m4f_run_at_the_threshold"
about = "Metal4 10.005 um wide over a run of 10.000 um, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal4", box = [0, 0, 10.005, 10.0] },
    { layer = "Metal4", box = [10.6, 0, 10.8, 10.0] },
]
verdict = "pass"
figures = { "M4.f" = "none" }

[[case]]
name = "tm2br_at_the_space"
about = "TopMetal2 5.005 um wide over 50.005 um, a neighbour 5.000 um away"
shapes = [
    { layer = "TopMetal2", box = [0, 0, 5.005, 50.005] },
    { layer = "TopMetal2", box = [10.005, 0, 12.005, 50.005] },
]
verdict = "pass"
figures = { "TM2.bR" = 5.0 }

[[case]]
name = "tm2br_just_past"
about = "the same with the neighbour 4.995 um away"
shapes = [
    { layer = "TopMetal2", box = [0, 0, 5.005, 50.005] },
    { layer = "TopMetal2", box = [10.0, 0, 12.0, 50.005] },
]
verdict = "fail"
figures = { "TM2.bR" = 4.995 }

[[case]]
name = "tm2br_width_at_the_threshold"
about = "TopMetal2 5.000 um wide, a neighbour 4.995 um away"
shapes = [
    { layer = "TopMetal2", box = [0, 0, 5.0, 50.005] },
    { layer = "TopMetal2", box = [9.995, 0, 11.995, 50.005] },
]
verdict = "pass"
figures = { "TM2.bR" = "none" }

[[case]]
name = "tm2br_run_at_the_threshold"
about = "TopMetal2 5.005 um wide over a run of 50.000 um, a neighbour 4.995 um away"
shapes = [
    { layer = "TopMetal2", box = [0, 0, 5.005, 50.0] },
    { layer = "TopMetal2", box = [10.0, 0, 12.0, 50.0] },
]
verdict = "pass"
figures = { "TM2.bR" = "none" }

[[case]]
name = "tm2br_inside_the_inductor_marker"
about = "the just-past pair inside the kit's inductor marker, which is exempt"
shapes = [
    { layer = "TopMetal2", box = [0, 0, 5.005, 50.005] },
    { layer = "TopMetal2", box = [10.0, 0, 12.0, 50.005] },
    { layer = "IND", box = [-1, -1, 13, 51] },
]
verdict = "pass"
figures = { "TM2.bR" = "none" }

[[case]]
name = "m3e_just_past"
about = "Metal3 0.395 um wide over 1.005 um, a neighbour 0.235 um away"
shapes = [
    { layer = "Metal3", box = [0, 0, 0.395, 1.005] },
    { layer = "Metal3", box = [0.63, 0, 0.83, 1.005] },
]
verdict = "fail"
figures = { "M3.e" = 0.235, "M2.e" = "none" }

[[case]]
name = "m4e_just_past"
about = "Metal4 0.395 um wide over 1.005 um, a neighbour 0.235 um away"
shapes = [
    { layer = "Metal4", box = [0, 0, 0.395, 1.005] },
    { layer = "Metal4", box = [0.63, 0, 0.83, 1.005] },
]
verdict = "fail"
figures = { "M4.e" = 0.235 }

[[case]]
name = "m5e_just_past"
about = "Metal5 0.395 um wide over 1.005 um, a neighbour 0.235 um away"
shapes = [
    { layer = "Metal5", box = [0, 0, 0.395, 1.005] },
    { layer = "Metal5", box = [0.63, 0, 0.83, 1.005] },
]
verdict = "fail"
figures = { "M5.e" = 0.235 }

[[case]]
name = "m2f_just_past"
about = "Metal2 10.005 um wide over 10.005 um, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal2", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal2", box = [10.6, 0, 10.8, 10.005] },
]
verdict = "fail"
figures = { "M2.f" = 0.595 }

[[case]]
name = "m3f_just_past"
about = "Metal3 10.005 um wide over 10.005 um, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal3", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal3", box = [10.6, 0, 10.8, 10.005] },
]
verdict = "fail"
figures = { "M3.f" = 0.595 }

[[case]]
name = "m5f_just_past"
about = "Metal5 10.005 um wide over 10.005 um, a neighbour 0.595 um away"
shapes = [
    { layer = "Metal5", box = [0, 0, 10.005, 10.005] },
    { layer = "Metal5", box = [10.6, 0, 10.8, 10.005] },
]
verdict = "fail"
figures = { "M5.f" = 0.595 }

[[case]]
name = "m1e_notch_just_past"
about = "one Metal1 polygon whose two arms 0.305 um wide face each other 0.215 um apart over 1.005 um, a notch that a separation from the polygon's own wide part does not see"
shapes = [
    { layer = "Metal1", points = [[0, 0], [0.825, 0], [0.825, 1.315], [0.52, 1.315], [0.52, 0.31], [0.305, 0.31], [0.305, 1.315], [0, 1.315]] },
]
verdict = "fail"
figures = { "M1.e" = 0.215 }

[[case]]
name = "tm2br_notch_just_past"
about = "one TopMetal2 polygon whose two arms 5.005 um wide face each other 4.995 um apart over 50.005 um"
shapes = [
    { layer = "TopMetal2", points = [[0, 0], [15.005, 0], [15.005, 55.005], [10.0, 55.005], [10.0, 5.0], [5.005, 5.0], [5.005, 55.005], [0, 55.005]] },
]
verdict = "fail"
figures = { "TM2.bR" = 4.995 }
