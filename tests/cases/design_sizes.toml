# Edits of one size in design/tia.toml. A refused edit must be refused by each of its readers,
# naming the block and the key, with nothing written. The rules read only the signal path and the
# bias sizes that they replace, so an edit elsewhere lists the netlist and the evaluator alone.

[[case]]
name = "pair_w_string"
block = "pair"
key = "w"
value = "9.4"
expect = "refused"

[[case]]
name = "pair_w_bool"
block = "pair"
key = "w"
value = true
expect = "refused"

[[case]]
name = "pair_l_nan"
block = "pair"
key = "l"
value = nan
expect = "refused"

[[case]]
name = "tail_l_inf"
block = "tail"
key = "l"
value = inf
expect = "refused"

[[case]]
name = "pair_fingers_float"
block = "pair"
key = "fingers"
value = 2.0
expect = "refused"

[[case]]
name = "pair_units_string"
block = "pair"
key = "units"
value = "16"
expect = "refused"

[[case]]
name = "pair_cascode_units_float"
block = "pair_cascode"
key = "units"
value = 15.0
expect = "refused"

[[case]]
name = "tail_ratio_bool"
block = "tail"
key = "ratio"
value = true
expect = "refused"

[[case]]
name = "load_w_string"
block = "load"
key = "w"
value = "8.0"
expect = "refused"

[[case]]
name = "vcp_follower_w_string"
block = "vcp_follower"
key = "w"
value = "7.5"
expect = "refused"

[[case]]
name = "r_vcn_l_inf"
block = "r_vcn"
key = "l"
value = inf
expect = "refused"

[[case]]
name = "rf_l_string"
block = "rf"
key = "l"
value = "9.65"
expect = "refused"
readers = ["netlist", "evaluator"]

[[case]]
name = "cf_side_nan"
block = "cf"
key = "side"
value = nan
expect = "refused"
readers = ["netlist", "evaluator"]

[[case]]
name = "r_filt_segments_string"
block = "r_filt"
key = "segments"
value = "40"
expect = "refused"
readers = ["netlist", "evaluator"]

[[case]]
name = "core_n_tail_units_float"
block = "core_n"
key = "tail_units"
value = 5.0
expect = "refused"
readers = ["netlist", "evaluator"]

[[case]]
name = "clamp_units_bool"
block = "clamp"
key = "units"
value = true
expect = "refused"
readers = ["netlist", "evaluator"]

[[case]]
name = "startup_inject_w_string"
block = "startup"
key = "inject_w"
value = "1.0"
expect = "refused"
readers = ["netlist", "evaluator"]

[[case]]
name = "pair_w_whole"
block = "pair"
key = "w"
value = 9
expect = "accepted"

[[case]]
name = "tail_l_whole"
block = "tail"
key = "l"
value = 1
expect = "accepted"

[[case]]
name = "rf_l_whole"
block = "rf"
key = "l"
value = 10
expect = "accepted"

[[case]]
name = "cf_side_whole"
block = "cf"
key = "side"
value = 13
expect = "accepted"
