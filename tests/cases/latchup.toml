# Arrays whose only tie is their own ring, just inside and just past the 20 um of LU.a and LU.b.
# The sizes are accepted when made; the refusal comes when the array is drawn and measured.
# expect = "accepted", or the parameter that the refusal must name, the rule and the figure.

[[case]]
name = "lu_group_n_38"
primitive = "Group"
parameters = { device = "sg13_hv_nmos", w = 38.0, l = 36.0, fingers = 1, rows = ["A"], nets = { A = ["a", "g", "vss"] } }
expect = "accepted"

[[case]]
name = "lu_group_n_40"
primitive = "Group"
parameters = { device = "sg13_hv_nmos", w = 40.0, l = 38.0, fingers = 1, rows = ["A"], nets = { A = ["a", "g", "vss"] } }
expect = { refused = "l", limit = "LU.b", figure = "20.140 um" }

[[case]]
name = "lu_group_p_38"
primitive = "Group"
parameters = { device = "sg13_hv_pmos", w = 38.0, l = 36.0, fingers = 1, rows = ["A"], nets = { A = ["a", "g", "vdd"] } }
expect = "accepted"

[[case]]
name = "lu_group_p_40"
primitive = "Group"
parameters = { device = "sg13_hv_pmos", w = 40.0, l = 38.0, fingers = 1, rows = ["A"], nets = { A = ["a", "g", "vdd"] } }
expect = { refused = "l", limit = "LU.a", figure = "20.360 um" }

[[case]]
name = "lu_group_n_3x14"
primitive = "Group"
parameters = { device = "sg13_hv_nmos", w = 10.0, l = 0.5, fingers = 2, rows = ["DABABABABABABABD", "DABABABABABABABD", "DABABABABABABABD"], nets = { A = ["a", "g", "vss"], B = ["b", "g", "vss"] } }
expect = "accepted"

[[case]]
name = "lu_group_n_4x18"
primitive = "Group"
parameters = { device = "sg13_hv_nmos", w = 10.0, l = 0.5, fingers = 2, rows = ["DABABABABABABABABABD", "DABABABABABABABABABD", "DABABABABABABABABABD", "DABABABABABABABABABD"], nets = { A = ["a", "g", "vss"], B = ["b", "g", "vss"] } }
expect = { refused = "rows", limit = "LU.b", figure = "24.100 um" }

[[case]]
name = "lu_mirror_n"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 30.0, l = 2.0, fingers = 1, ratio = 15 }
expect = { refused = "ratio", limit = "LU.b" }

[[case]]
name = "lu_pair_p"
primitive = "DiffPair"
parameters = { device = "sg13_hv_pmos", w = 30.0, l = 2.0, fingers = 2, units = 8, style = "cc" }
expect = { refused = "units", limit = "LU.a" }

[[case]]
name = "lu_ring_n_38"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = 38.0, l = 38.0 }
expect = "accepted"

[[case]]
name = "lu_ring_n_42"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = 42.0, l = 42.0 }
expect = { refused = "w", limit = "LU.b", figure = "21.920 um" }
