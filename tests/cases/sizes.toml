# Sizes just past and just inside each limit that the primitives check.
# expect = "accepted", or the parameter that the refusal must name and a piece of its limit.

[[case]]
name = "pair_w_below"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 0.29, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = { refused = "w", limit = "0.3 um" }

[[case]]
name = "pair_w_min"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 0.30, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = "accepted"

[[case]]
name = "pair_w_off_grid"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 0.305, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = { refused = "w", limit = "10 nm" }

[[case]]
name = "pair_w_on_grid"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 0.31, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = "accepted"

[[case]]
name = "pair_l_n_below"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 0.445, fingers = 2, units = 2, style = "cc" }
expect = { refused = "l", limit = "0.45 um" }

[[case]]
name = "pair_l_n_min"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 0.45, fingers = 2, units = 2, style = "cc" }
expect = "accepted"

[[case]]
name = "pair_l_p_below"
primitive = "DiffPair"
parameters = { device = "sg13_hv_pmos", w = 4.0, l = 0.395, fingers = 2, units = 2, style = "cc" }
expect = { refused = "l", limit = "0.4 um" }

[[case]]
name = "pair_l_p_min"
primitive = "DiffPair"
parameters = { device = "sg13_hv_pmos", w = 4.0, l = 0.40, fingers = 2, units = 2, style = "cc" }
expect = "accepted"

[[case]]
name = "pair_l_off_grid"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0025, fingers = 2, units = 2, style = "cc" }
expect = { refused = "l", limit = "5 nm" }

[[case]]
name = "pair_cc_odd_units"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2, units = 3, style = "cc" }
expect = { refused = "units", limit = "even" }

[[case]]
name = "pair_cc_even_units"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = "accepted"

[[case]]
name = "pair_id_odd_units"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2, units = 3, style = "id" }
expect = "accepted"

[[case]]
name = "pair_fingers_odd"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 3, units = 2, style = "cc" }
expect = { refused = "fingers", limit = "even" }

[[case]]
name = "pair_fingers_one"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 1, units = 2, style = "cc" }
expect = { refused = "fingers", limit = "at least 2" }

[[case]]
name = "pair_units_zero"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2, units = 0, style = "id" }
expect = { refused = "units", limit = "at least 1" }

[[case]]
name = "pair_device_lv"
primitive = "DiffPair"
parameters = { device = "sg13_lv_nmos", w = 4.0, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = { refused = "device", limit = "sg13_hv_nmos" }

[[case]]
name = "pair_style_unknown"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2, units = 2, style = "abab" }
expect = { refused = "style", limit = "cc" }

[[case]]
name = "ring_contents_over"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], contents = [0, 0, 5.005, 5] }
expect = { refused = "hole", limit = "contents" }

[[case]]
name = "ring_contents_fit"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], contents = [0, 0, 5, 5] }
expect = "accepted"

[[case]]
name = "ring_hole_below"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 1.375, 5] }
expect = { refused = "hole", limit = "1.38" }

[[case]]
name = "ring_hole_min"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 1.38, 1.38] }
expect = "accepted"

[[case]]
name = "ring_ptap_width_below"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], width = 0.775 }
expect = { refused = "width", limit = "0.78 um" }

[[case]]
name = "ring_ptap_width_min"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], width = 0.78 }
expect = "accepted"

[[case]]
name = "ring_ntap_width_below"
primitive = "GuardRing"
parameters = { kind = "ntap", hole = [0, 0, 5, 5], width = 0.995 }
expect = { refused = "width", limit = "1.0 um" }

[[case]]
name = "ring_ntap_width_min"
primitive = "GuardRing"
parameters = { kind = "ntap", hole = [0, 0, 5, 5], width = 1.0 }
expect = "accepted"

[[case]]
name = "ring_kind_unknown"
primitive = "GuardRing"
parameters = { kind = "ptapp", hole = [0, 0, 5, 5] }
expect = { refused = "kind", limit = "ptap" }

[[case]]
name = "ringed_w_below"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = 0.29 }
expect = { refused = "w", limit = "0.3 um" }

[[case]]
name = "ringed_ntap_w_min"
primitive = "RingedTransistor"
parameters = { kind = "ntap", w = 0.30 }
expect = "accepted"

[[case]]
name = "cmim_side_below"
primitive = "CmimArray"
parameters = { side = 1.14, rows = 1, columns = 1 }
expect = { refused = "side", limit = "1.145 um" }

[[case]]
name = "cmim_side_min"
primitive = "CmimArray"
parameters = { side = 1.145, rows = 1, columns = 1 }
expect = "accepted"

[[case]]
name = "cmim_side_above"
primitive = "CmimArray"
parameters = { side = 75.005, rows = 1, columns = 1 }
expect = { refused = "side", limit = "75.0 um" }

[[case]]
name = "cmim_side_max"
primitive = "CmimArray"
parameters = { side = 75.0, rows = 1, columns = 1 }
expect = "accepted"

[[case]]
name = "cmim_side_off_grid"
primitive = "CmimArray"
parameters = { side = 6.402, rows = 2, columns = 2 }
expect = { refused = "side", limit = "5 nm" }

[[case]]
name = "cmim_side_on_grid"
primitive = "CmimArray"
parameters = { side = 6.405, rows = 2, columns = 2 }
expect = "accepted"

[[case]]
name = "cmim_rows_zero"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 0, columns = 4 }
expect = { refused = "rows", limit = "at least 1" }

[[case]]
name = "cmim_rows_one"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 1, columns = 4 }
expect = "accepted"

[[case]]
name = "cmim_columns_zero"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 4, columns = 0 }
expect = { refused = "columns", limit = "at least 1" }

[[case]]
name = "cmim_columns_one"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 4, columns = 1 }
expect = "accepted"

[[case]]
name = "mirror_ratio_zero"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = 0 }
expect = { refused = "ratio", limit = "at least 1" }

[[case]]
name = "mirror_ratio_one"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = 1 }
expect = "accepted"

[[case]]
name = "mirror_ratio_largest"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = 16 }
expect = "accepted"

[[case]]
name = "mirror_ratio_over"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = 17 }
expect = { refused = "ratio", limit = "1:16" }

[[case]]
name = "mirror_ratio_fraction"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = 2.5 }
expect = { refused = "ratio", limit = "whole number" }

[[case]]
name = "mirror_w_below"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 0.29, l = 2.0, fingers = 1, ratio = 4 }
expect = { refused = "w", limit = "0.3 um" }

[[case]]
name = "mirror_w_min"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 0.30, l = 2.0, fingers = 1, ratio = 4 }
expect = "accepted"

[[case]]
name = "mirror_w_off_grid"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = 1.005, l = 2.0, fingers = 2, ratio = 4 }
expect = { refused = "w", limit = "10 nm" }

[[case]]
name = "mirror_w_on_grid"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = 1.01, l = 2.0, fingers = 2, ratio = 4 }
expect = "accepted"

[[case]]
name = "mirror_l_n_below"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 0.445, fingers = 2, ratio = 3 }
expect = { refused = "l", limit = "0.45 um" }

[[case]]
name = "mirror_l_n_min"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 0.45, fingers = 2, ratio = 3 }
expect = "accepted"

[[case]]
name = "mirror_l_p_below"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = 2.0, l = 0.395, fingers = 2, ratio = 3 }
expect = { refused = "l", limit = "0.4 um" }

[[case]]
name = "mirror_l_p_min"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = 2.0, l = 0.40, fingers = 2, ratio = 3 }
expect = "accepted"

[[case]]
name = "mirror_l_off_grid"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0025, fingers = 2, ratio = 4 }
expect = { refused = "l", limit = "5 nm" }

[[case]]
name = "mirror_fingers_zero"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 0, ratio = 4 }
expect = { refused = "fingers", limit = "at least 1" }

[[case]]
name = "mirror_fingers_odd"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = 2.0, l = 2.0, fingers = 3, ratio = 4 }
expect = "accepted"

[[case]]
name = "mirror_device_lv"
primitive = "Mirror"
parameters = { device = "sg13_lv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = 4 }
expect = { refused = "device", limit = "sg13_hv_nmos" }

[[case]]
name = "rppd_w_below"
primitive = "Serpentine"
parameters = { w = 0.495, segments = 2, l = 2.0 }
expect = { refused = "w", limit = "0.5 um" }

[[case]]
name = "rppd_w_min"
primitive = "Serpentine"
parameters = { w = 0.5, segments = 2, l = 2.0 }
expect = "accepted"

[[case]]
name = "rppd_l_below"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 2, l = 0.495 }
expect = { refused = "l", limit = "0.5 um" }

[[case]]
name = "rppd_l_min"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 2, l = 0.5 }
expect = "accepted"

[[case]]
name = "rppd_r_below_one_segment"
primitive = "Serpentine"
parameters = { w = 1.0, r = 198.0 }
expect = { refused = "r", limit = "198.5 Ohm" }

[[case]]
name = "rppd_r_one_segment"
primitive = "Serpentine"
parameters = { w = 1.0, r = 199.0 }
expect = "accepted"

[[case]]
name = "rppd_r_below_two_segments"
primitive = "Serpentine"
parameters = { w = 1.0, r = 396.0, segments = 2 }
expect = { refused = "r", limit = "396.9 Ohm" }

[[case]]
name = "rppd_r_two_segments"
primitive = "Serpentine"
parameters = { w = 1.0, r = 397.0, segments = 2 }
expect = "accepted"

[[case]]
name = "rppd_tap_past_last_strap"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 4, l = 2.0, taps = [4] }
expect = { refused = "taps", limit = "1 to 3" }

[[case]]
name = "rppd_tap_last_strap"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 4, l = 2.0, taps = [3] }
expect = "accepted"

[[case]]
name = "rppd_tap_before_first_strap"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 4, l = 2.0, taps = [0] }
expect = { refused = "taps", limit = "1 to 3" }

[[case]]
name = "rppd_tap_first_strap"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 4, l = 2.0, taps = [1] }
expect = "accepted"

[[case]]
name = "rppd_segments_zero"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 0, l = 2.0 }
expect = { refused = "segments", limit = "at least 1" }

[[case]]
name = "rppd_segments_one"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 1, l = 2.0 }
expect = "accepted"

[[case]]
name = "cmim_dummies_number"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 2, columns = 2, dummies = 0 }
expect = { refused = "dummies", limit = "true or false" }

[[case]]
name = "cmim_dummies_text"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 2, columns = 2, dummies = "no" }
expect = { refused = "dummies", limit = "true or false" }

[[case]]
name = "cmim_dummies_false"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 2, columns = 2, dummies = false }
expect = "accepted"

[[case]]
name = "cmim_plain_side_below"
primitive = "CmimArray"
parameters = { side = 1.14, rows = 1, columns = 1, dummies = false }
expect = { refused = "side", limit = "1.145 um" }

[[case]]
name = "cmim_plain_side_min"
primitive = "CmimArray"
parameters = { side = 1.145, rows = 1, columns = 1, dummies = false }
expect = "accepted"

[[case]]
name = "cmim_dummies_true"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 2, columns = 2, dummies = true }
expect = "accepted"

# Sizes of the wrong kind: a string, a truth value, nan or inf is refused before any arithmetic,
# and a whole number where a length is expected is still a length.

[[case]]
name = "pair_w_string"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = "2", l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = { refused = "w", limit = "not a number" }

[[case]]
name = "pair_w_bool"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = true, l = 1.0, fingers = 2, units = 2, style = "cc" }
expect = { refused = "w", limit = "not a number" }

[[case]]
name = "pair_l_nan"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = nan, fingers = 2, units = 2, style = "cc" }
expect = { refused = "l", limit = "not a finite number" }

[[case]]
name = "pair_l_inf"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = inf, fingers = 2, units = 2, style = "cc" }
expect = { refused = "l", limit = "not a finite number" }

[[case]]
name = "pair_fingers_float"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2.0, units = 2, style = "cc" }
expect = { refused = "fingers", limit = "whole number" }

[[case]]
name = "pair_units_string"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4.0, l = 1.0, fingers = 2, units = "2", style = "cc" }
expect = { refused = "units", limit = "whole number" }

[[case]]
name = "pair_w_l_whole"
primitive = "DiffPair"
parameters = { device = "sg13_hv_nmos", w = 4, l = 1, fingers = 2, units = 2, style = "cc" }
expect = "accepted"

[[case]]
name = "mirror_l_string"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = "2", fingers = 2, ratio = 4 }
expect = { refused = "l", limit = "not a number" }

[[case]]
name = "mirror_w_bool"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = true, l = 2.0, fingers = 1, ratio = 4 }
expect = { refused = "w", limit = "not a number" }

[[case]]
name = "mirror_l_nan"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = nan, fingers = 2, ratio = 4 }
expect = { refused = "l", limit = "not a finite number" }

[[case]]
name = "mirror_w_inf"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = inf, l = 2.0, fingers = 2, ratio = 4 }
expect = { refused = "w", limit = "not a finite number" }

[[case]]
name = "mirror_ratio_bool"
primitive = "Mirror"
parameters = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, fingers = 2, ratio = true }
expect = { refused = "ratio", limit = "whole number" }

[[case]]
name = "mirror_w_l_whole"
primitive = "Mirror"
parameters = { device = "sg13_hv_pmos", w = 2, l = 2, fingers = 2, ratio = 4 }
expect = "accepted"

[[case]]
name = "ring_width_string"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], width = "1.0" }
expect = { refused = "width", limit = "not a number" }

[[case]]
name = "ring_width_bool"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], width = true }
expect = { refused = "width", limit = "not a number" }

[[case]]
name = "ring_width_nan"
primitive = "GuardRing"
parameters = { kind = "ntap", hole = [0, 0, 5, 5], width = nan }
expect = { refused = "width", limit = "not a finite number" }

[[case]]
name = "ring_width_inf"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], width = inf }
expect = { refused = "width", limit = "not a finite number" }

[[case]]
name = "ring_hole_string"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, "5", 5] }
expect = { refused = "hole", limit = "not a number" }

[[case]]
name = "ring_hole_bool"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, true] }
expect = { refused = "hole", limit = "not a number" }

[[case]]
name = "ring_hole_nan"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [nan, 0, 5, 5] }
expect = { refused = "hole", limit = "not a finite number" }

[[case]]
name = "ring_hole_inf"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, inf, 5] }
expect = { refused = "hole", limit = "not a finite number" }

[[case]]
name = "ring_hole_three_sides"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5] }
expect = { refused = "hole", limit = "four numbers" }

[[case]]
name = "ring_hole_string_whole"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = "0055" }
expect = { refused = "hole", limit = "four numbers" }

[[case]]
name = "ring_contents_nan"
primitive = "GuardRing"
parameters = { kind = "ptap", hole = [0, 0, 5, 5], contents = [0, 0, nan, 5] }
expect = { refused = "contents", limit = "not a finite number" }

[[case]]
name = "ring_width_whole"
primitive = "GuardRing"
parameters = { kind = "ntap", hole = [0, 0, 5, 5], width = 1 }
expect = "accepted"

[[case]]
name = "ringed_w_string"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = "1.0" }
expect = { refused = "w", limit = "not a number" }

[[case]]
name = "ringed_l_bool"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = 1.0, l = false }
expect = { refused = "l", limit = "not a number" }

[[case]]
name = "ringed_w_nan"
primitive = "RingedTransistor"
parameters = { kind = "ntap", w = nan }
expect = { refused = "w", limit = "not a finite number" }

[[case]]
name = "ringed_l_inf"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = 1.0, l = inf }
expect = { refused = "l", limit = "not a finite number" }

[[case]]
name = "ringed_w_l_whole"
primitive = "RingedTransistor"
parameters = { kind = "ptap", w = 1, l = 1 }
expect = "accepted"

[[case]]
name = "cmim_side_string"
primitive = "CmimArray"
parameters = { side = "6.4", rows = 1, columns = 1 }
expect = { refused = "side", limit = "not a number" }

[[case]]
name = "cmim_side_bool"
primitive = "CmimArray"
parameters = { side = true, rows = 1, columns = 1 }
expect = { refused = "side", limit = "not a number" }

[[case]]
name = "cmim_side_nan"
primitive = "CmimArray"
parameters = { side = nan, rows = 1, columns = 1 }
expect = { refused = "side", limit = "not a finite number" }

[[case]]
name = "cmim_side_inf"
primitive = "CmimArray"
parameters = { side = inf, rows = 1, columns = 1 }
expect = { refused = "side", limit = "not a finite number" }

[[case]]
name = "cmim_rows_float"
primitive = "CmimArray"
parameters = { side = 6.4, rows = 2.0, columns = 1 }
expect = { refused = "rows", limit = "whole number" }

[[case]]
name = "cmim_side_whole"
primitive = "CmimArray"
parameters = { side = 7, rows = 1, columns = 1 }
expect = "accepted"

[[case]]
name = "rppd_w_string"
primitive = "Serpentine"
parameters = { w = "1.0", segments = 2, l = 2.0 }
expect = { refused = "w", limit = "not a number" }

[[case]]
name = "rppd_l_bool"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 2, l = true }
expect = { refused = "l", limit = "not a number" }

[[case]]
name = "rppd_l_nan"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 2, l = nan }
expect = { refused = "l", limit = "not a finite number" }

[[case]]
name = "rppd_l_inf"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 2, l = inf }
expect = { refused = "l", limit = "not a finite number" }

[[case]]
name = "rppd_r_string"
primitive = "Serpentine"
parameters = { w = 1.0, r = "10000" }
expect = { refused = "r", limit = "not a number" }

[[case]]
name = "rppd_r_bool"
primitive = "Serpentine"
parameters = { w = 1.0, r = true }
expect = { refused = "r", limit = "not a number" }

[[case]]
name = "rppd_r_nan"
primitive = "Serpentine"
parameters = { w = 1.0, r = nan }
expect = { refused = "r", limit = "not a finite number" }

[[case]]
name = "rppd_r_inf"
primitive = "Serpentine"
parameters = { w = 1.0, r = inf }
expect = { refused = "r", limit = "not a finite number" }

[[case]]
name = "rppd_w_inf"
primitive = "Serpentine"
parameters = { w = inf, r = 10000.0 }
expect = { refused = "w", limit = "not a finite number" }

[[case]]
name = "rppd_longest_string"
primitive = "Serpentine"
parameters = { w = 1.0, r = 10000.0, longest = "10" }
expect = { refused = "longest", limit = "not a number" }

[[case]]
name = "rppd_longest_nan"
primitive = "Serpentine"
parameters = { w = 1.0, r = 10000.0, longest = nan }
expect = { refused = "longest", limit = "not a finite number" }

[[case]]
name = "rppd_longest_inf"
primitive = "Serpentine"
parameters = { w = 1.0, r = 10000.0, longest = inf }
expect = { refused = "longest", limit = "not a finite number" }

[[case]]
name = "rppd_segments_float"
primitive = "Serpentine"
parameters = { w = 1.0, segments = 2.0, l = 2.0 }
expect = { refused = "segments", limit = "whole number" }

[[case]]
name = "rppd_w_l_whole"
primitive = "Serpentine"
parameters = { w = 1, segments = 2, l = 2 }
expect = "accepted"

[[case]]
name = "rppd_r_longest_whole"
primitive = "Serpentine"
parameters = { w = 1.0, r = 10000, longest = 10 }
expect = "accepted"
