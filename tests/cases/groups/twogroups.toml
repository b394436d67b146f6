# two groups of one NMOS unit in one row: an input pair and the tail
# mirror under it, which share the net tail on one bus
[[array]]
name = "twogroups"
unit = "sg13_lv_nmos:w=2u,l=0.5u"
pattern = "ABBACDDC"
dummies = 1
ring = "ptap"

[[array.group]]
name = "inpair"
kind = "common-centroid"
labels = [
    { name = "A", nets = { d = "outp", g = "inp", s = "tail" } },
    { name = "B", nets = { d = "outn", g = "inn", s = "tail" } },
]

[[array.group]]
name = "tail"
kind = "common-centroid"
labels = [
    { name = "C", nets = { d = "bias", g = "bias", s = "vss" } },
    { name = "D", nets = { d = "tail", g = "bias", s = "vss" } },
]
