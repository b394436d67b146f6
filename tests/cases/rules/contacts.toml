# Cases of checks/contacts.py, in micrometres. A square Cont must be
# 0.16 um on a side, and any other rectangle is a ContBar 0.16 um wide and
# at least 0.34 um long.

[[case]]
name = "square"
about = "one Cont of 0.160 x 0.160 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.16, 0.16] }]
verdict = "pass"
figures = { "Cnt.a" = "0.160x0.160", "CntB.a" = "none" }

[[case]]
name = "square_over"
about = "one Cont of 0.165 x 0.165 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.165, 0.165] }]
verdict = "fail"
figures = { "Cnt.a" = "0.165x0.165" }

[[case]]
name = "square_under"
about = "one Cont of 0.155 x 0.155 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.155, 0.155] }]
verdict = "fail"
figures = { "Cnt.a" = "0.155x0.155" }

[[case]]
name = "shrunk_contact"
about = "a Cont of 0.110 x 0.160 um, which the kit's deck takes for a ContBar and does not measure"
shapes = [{ layer = "Cont", box = [0, 0, 0.11, 0.16] }]
verdict = "fail"
figures = { "Cnt.a" = "none", "CntB.a" = "0.110x0.160" }

[[case]]
name = "bar"
about = "a ContBar of 0.160 x 0.340 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.16, 0.34] }]
verdict = "pass"
figures = { "CntB.a" = "0.160x0.340" }

[[case]]
name = "bar_short"
about = "a ContBar of 0.160 x 0.335 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.16, 0.335] }]
verdict = "fail"
figures = { "CntB.a" = "0.160x0.335" }

[[case]]
name = "bar_wide"
about = "a ContBar of 0.500 x 0.165 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.5, 0.165] }]
verdict = "fail"
figures = { "CntB.a" = "0.500x0.165" }

[[case]]
name = "bar_narrow"
about = "a ContBar of 0.155 x 0.500 um"
shapes = [{ layer = "Cont", box = [0, 0, 0.155, 0.5] }]
verdict = "fail"
figures = { "CntB.a" = "0.155x0.500" }

[[case]]
name = "not_a_rectangle"
about = "an L-shaped Cont"
shapes = [{ layer = "Cont", points = [[0, 0], [0.5, 0], [0.5, 0.16], [0.16, 0.16], [0.16, 0.5], [0, 0.5]] }]
verdict = "fail"
figures = { "Cnt.a" = "polygon", "CntB.a" = "none" }

[[case]]
name = "wrong_contact_first"
about = "a Cont of 0.165 um drawn before one of 0.160 um"
shapes = [
    { layer = "Cont", box = [0, 0, 0.165, 0.165] },
    { layer = "Cont", box = [1, 0, 1.16, 0.16] },
]
verdict = "fail"
figures = { "Cnt.a" = "0.160x0.160,0.165x0.165" }

[[case]]
name = "wrong_contact_second"
about = "the same two, the wrong one drawn second"
shapes = [
    { layer = "Cont", box = [1, 0, 1.16, 0.16] },
    { layer = "Cont", box = [0, 0, 0.165, 0.165] },
]
verdict = "fail"
figures = { "Cnt.a" = "0.160x0.160,0.165x0.165" }

[[case]]
name = "no_contact"
about = "Metal1 alone"
shapes = [{ layer = "Metal1", box = [0, 0, 1, 1] }]
verdict = "pass"
figures = { "Cnt.a" = "none", "CntB.a" = "none" }
