# ----------------------------------------------------------------------------
# sizing.py   device sizes and promised parts of every cell
# ----------------------------------------------------------------------------
# Plain data read by the netlist writers, the KLayout generators and the
# named-part check. Lengths are in um, currents in uA, voltages in V.
# Standard library only, so that KLayout's interpreter can import it too.

# ----------------------------------------------------------------------------
# Device flavours
# ----------------------------------------------------------------------------
FLAVOURS = {
    "lv_nmos": {"model": "sg13_lv_nmos", "pcell": "nmos",   "polarity": "n", "ring": "ptap"},
    "lv_pmos": {"model": "sg13_lv_pmos", "pcell": "pmos",   "polarity": "p", "ring": "ntap"},
    "hv_nmos": {"model": "sg13_hv_nmos", "pcell": "nmosHV", "polarity": "n", "ring": "ptap"},
    "hv_pmos": {"model": "sg13_hv_pmos", "pcell": "pmosHV", "polarity": "p", "ring": "ntap"},
}

RESISTORS = {
    "rsil": {"model": "rsil", "pcell": "rsil"},
    "rppd": {"model": "rppd", "pcell": "rppd"},
}

# ----------------------------------------------------------------------------
# Signed-off cells
# ----------------------------------------------------------------------------
CELLS = {
    "guard_rings": {
        "primitive": "guard_rings",
        "ports": ["DN", "GN", "DP", "GP", "VDD", "VSS"],
        "devices": {
            "mn": {"flavour": "lv_nmos", "w": 1.0, "l": 0.13, "fingers": 1},
            "mp": {"flavour": "lv_pmos", "w": 2.0, "l": 0.13, "fingers": 1},
        },
        "ring_width": 1.0,
        "parts": ["ptap_ring", "ntap_ring"],
    },
    "current_mirror": {
        "primitive": "current_mirror",
        "ports": ["IN", "OUT", "VDD"],
        "flavour": "lv_pmos",
        "w": 4.0,
        "l": 10.0,
        "fingers": 2,
        "ratio": 1,
        "dummies": 1,
        "ring": "ntap",
        "ring_width": 1.0,
        "rows": 2,
        "cascode": 1.0,
        "iref_ua": 1.0,
        "vout": 0.8,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "differential_pair": {
        "primitive": "differential_pair",
        "ports": ["GA", "GB", "DA", "DB", "TAIL", "VSS"],
        "flavour": "hv_nmos",
        "w": 6.5,
        "l": 3.0,
        "fingers": 4,
        "pattern": "common_centroid",
        "dummies": 1,
        "ring": "ptap",
        "ring_width": 1.0,
        "vgate": 0.9,
        "itail_ua": 4.0,
        "vdrain": 0.7,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    # Sensing resistors of the poly-phase filter, 80 kOhm each at 27 C typical.
    # The well fraction is drawn to the nearest unit, 10 of 34 (29.4 %) at
    # the output end of each resistor, over an n-well of its own that the
    # filter ties to the anti-phase drive node. The grouped order (AABB by
    # unit) halves the faces between A and B (Poly-phase filter, Section 5.5).
    "resistor_pair": {
        "primitive": "resistor_pair",
        "ports": ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"],
        "resistor": "rsil",
        "w": 0.5,
        "l": 91.5,
        "segments": 68,
        "pattern": "grouped",
        "dummies": 1,
        "well_fraction": 0.3,
        "ring": "ptap",
        "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "well_a", "well_b"],
    },
    # Filter capacitors, about 0.6 pF each at 27 C typical, as two plates of
    # 14.1 um in the order ABBA with a narrow dummy plate at each end.
    "capacitor_array": {
        "primitive": "capacitor_array",
        "ports": ["TA", "BA", "TB", "BB", "VSS"],
        "w": 11.4,
        "l": 11.4,
        "units": 2,
        "pattern": "common_centroid",
        "dummies": "strip",
        "strip": 2.4,
        "shield": False,
        "guarded": True,
        "ring": "ptap",
        "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "separator_1_a", "separator_1_b", "separator_2_b", "separator_3_b", "separator_3_a"],
    },
}

# ----------------------------------------------------------------------------
# Generator variants
# ----------------------------------------------------------------------------
# Drawn, netlisted and signed off like the cells above, so that every
# arrangement the mirror, pair, resistor pair and capacitor array generators
# offer is shown clean in DRC and LVS.
VARIANTS = {
    "mirror_nmos_ratio_two": {
        "primitive": "current_mirror",
        "ports": ["IN", "OUT", "VSS"],
        "flavour": "lv_nmos", "w": 1.5, "l": 1.0, "fingers": 2, "ratio": 2,
        "dummies": 1, "ring": "ptap", "ring_width": 1.0, "rows": 1, "cascode": 0.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "mirror_hv_nmos_unity": {
        "primitive": "current_mirror",
        "ports": ["IN", "OUT", "VSS"],
        "flavour": "hv_nmos", "w": 2.0, "l": 1.0, "fingers": 4, "ratio": 1,
        "dummies": 1, "ring": "ptap", "ring_width": 1.0, "rows": 1, "cascode": 0.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "mirror_pmos_no_dummies": {
        "primitive": "current_mirror",
        "ports": ["IN", "OUT", "VDD"],
        "flavour": "lv_pmos", "w": 1.25, "l": 0.5, "fingers": 4, "ratio": 1,
        "dummies": 0, "ring": "ntap", "ring_width": 1.0, "rows": 1, "cascode": 0.0,
        "parts": ["guard_ring"],
    },
    "mirror_pmos_two_rows": {
        "primitive": "current_mirror",
        "ports": ["IN", "OUT", "VDD"],
        "flavour": "lv_pmos", "w": 2.0, "l": 2.0, "fingers": 4, "ratio": 2,
        "dummies": 1, "ring": "ntap", "ring_width": 1.0, "rows": 2, "cascode": 0.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "mirror_nmos_cascode_one_row": {
        "primitive": "current_mirror",
        "ports": ["IN", "OUT", "VSS"],
        "flavour": "lv_nmos", "w": 3.0, "l": 4.0, "fingers": 2, "ratio": 1,
        "dummies": 1, "ring": "ptap", "ring_width": 1.0, "rows": 1, "cascode": 0.5,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "pair_lv_nmos_interdigitated": {
        "primitive": "differential_pair",
        "ports": ["GA", "GB", "DA", "DB", "TAIL", "VSS"],
        "flavour": "lv_nmos", "w": 2.0, "l": 0.5, "fingers": 4, "pattern": "interdigitated",
        "dummies": 1, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "pair_hv_pmos_two_dummies": {
        "primitive": "differential_pair",
        "ports": ["GA", "GB", "DA", "DB", "TAIL", "VDD"],
        "flavour": "hv_pmos", "w": 3.0, "l": 1.0, "fingers": 8, "pattern": "common_centroid",
        "dummies": 2, "ring": "ntap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "pair_lv_pmos_no_dummies": {
        "primitive": "differential_pair",
        "ports": ["GA", "GB", "DA", "DB", "TAIL", "VDD"],
        "flavour": "lv_pmos", "w": 1.5, "l": 0.5, "fingers": 2, "pattern": "interdigitated",
        "dummies": 0, "ring": "ntap", "ring_width": 1.0,
        "parts": ["guard_ring"],
    },
    "resistors_rppd_common_centroid": {
        "primitive": "resistor_pair",
        "ports": ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"],
        "resistor": "rppd", "w": 0.5, "l": 4.0, "segments": 8, "pattern": "common_centroid",
        "dummies": 1, "well_fraction": 0.5, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "well_a", "well_b"],
    },
    "resistors_rsil_full_well": {
        "primitive": "resistor_pair",
        "ports": ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"],
        "resistor": "rsil", "w": 0.5, "l": 8.0, "segments": 8, "pattern": "common_centroid",
        "dummies": 2, "well_fraction": 1.0, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "well_a", "well_b"],
    },
    "resistors_rsil_interdigitated_full_well": {
        "primitive": "resistor_pair",
        "ports": ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"],
        "resistor": "rsil", "w": 0.5, "l": 4.0, "segments": 4, "pattern": "interdigitated",
        "dummies": 1, "well_fraction": 1.0, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "well_a", "well_b"],
    },
    "resistors_rsil_half_well_no_dummies": {
        "primitive": "resistor_pair",
        "ports": ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"],
        "resistor": "rsil", "w": 1.31, "l": 6.0, "segments": 8, "pattern": "interdigitated",
        "dummies": 0, "well_fraction": 0.5, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "well_a", "well_b"],
    },
    "resistors_rsil_grouped_half_well": {
        "primitive": "resistor_pair",
        "ports": ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"],
        "resistor": "rsil", "w": 0.5, "l": 4.0, "segments": 8, "pattern": "grouped",
        "dummies": 1, "well_fraction": 0.5, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "well_a", "well_b"],
    },
    "caps_interdigitated_unit_dummies": {
        "primitive": "capacitor_array",
        "ports": ["TA", "BA", "TB", "BB", "VSS"],
        "w": 8.0, "l": 10.0, "units": 3, "pattern": "interdigitated", "dummies": "unit", "strip": 2.4,
        "shield": False, "guarded": False, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right"],
    },
    "caps_shielded_four_units": {
        "primitive": "capacitor_array",
        "ports": ["TA", "BA", "TB", "BB", "VSS"],
        "w": 7.0, "l": 7.0, "units": 4, "pattern": "common_centroid", "dummies": "strip", "strip": 2.4,
        "shield": True, "guarded": False, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "shield"],
    },
    "caps_guarded_interdigitated": {
        "primitive": "capacitor_array",
        "ports": ["TA", "BA", "TB", "BB", "VSS"],
        "w": 6.0, "l": 6.0, "units": 2, "pattern": "interdigitated", "dummies": "unit", "strip": 2.4,
        "shield": False, "guarded": True, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring", "dummy_left", "dummy_right", "separator_1_a", "separator_1_b", "separator_2_b", "separator_2_a", "separator_3_a", "separator_3_b"],
    },
    # two plain plates of the array's value side by side, the reference
    # layout of the area comparison in the datasheet
    "caps_simple_pair": {
        "primitive": "capacitor_array",
        "ports": ["TA", "BA", "TB", "BB", "VSS"],
        "w": 16.15, "l": 16.15, "units": 1, "pattern": "interdigitated", "dummies": "none", "strip": 2.4,
        "shield": False, "guarded": False, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring"],
    },
    "caps_no_dummies": {
        "primitive": "capacitor_array",
        "ports": ["TA", "BA", "TB", "BB", "VSS"],
        "w": 5.0, "l": 5.0, "units": 2, "pattern": "common_centroid", "dummies": "none", "strip": 2.4,
        "shield": False, "guarded": False, "ring": "ptap", "ring_width": 1.0,
        "parts": ["guard_ring"],
    },
}

# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
# lv cells on one row height, with a ptap strip under the VSS rail and an
# ntap strip under the VDD rail. The strength is the number of fingers of
# each device, so cells of one finger width abut whatever their strength.
LOGIC = {
    "inverter": {
        "primitive": "inverter",
        "ports":     ["A", "Y", "VDD", "VSS"],
        "nmos":      "lv_nmos",
        "pmos":      "lv_pmos",
        "l":         0.13,
        "wn":        1.0,
        "wp":        2.0,
        "strength":  1,
        "parts":     ["ptap", "ntap"],
    },
    "inverter_x4": {
        "primitive": "inverter",
        "ports":     ["A", "Y", "VDD", "VSS"],
        "nmos":      "lv_nmos",
        "pmos":      "lv_pmos",
        "l":         0.13,
        "wn":        1.0,
        "wp":        2.0,
        "strength":  4,
        "parts":     ["ptap", "ntap"],
    },
    "transmission_gate": {
        "primitive": "transmission_gate",
        "ports":     ["A", "B", "C", "CB", "VDD", "VSS"],
        "nmos":      "lv_nmos",
        "pmos":      "lv_pmos",
        "l":         0.13,
        "wn":        1.0,
        "wp":        2.0,
        "strength":  1,
        "parts":     ["ptap", "ntap"],
    },
}

# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
# Tapered chains of the lv inverter named by "inverter", whose flavours and
# finger widths they take; "stages" are the strengths of the inverters,
# first to last. The load of the Q-path replica is one cap_cmim of w by l um,
# or None. The replica's one-finger last stage into 7.65 um of cap_cmim
# follows the chain's delay and its on-resistance term over the supply
# (Drive chain, Q-path replica and logic cells, Section 5).
DRIVERS = {
    "drive_chain": {
        "primitive": "drive_chain",
        "ports":     ["P", "PB", "DP", "DN", "VDD", "VSS"],
        "inverter":  "inverter",
        "stages":    [1, 3, 6, 16],
        "parts":     ["chain_p", "chain_n"],
    },
    "q_path_replica": {
        "primitive": "q_path_replica",
        "ports":     ["Q", "QD", "VDD", "VSS"],
        "inverter":  "inverter",
        "stages":    [1, 3, 6, 1],
        "load":      {"w": 7.05, "l": 7.05},
        "parts":     ["chain", "load"],
    },
    # a final stage of 48 fingers and a 10 um load, so that both
    # generators are shown clean at the wide end too
    "drive_chain_x48": {
        "primitive": "drive_chain",
        "ports":     ["P", "PB", "DP", "DN", "VDD", "VSS"],
        "inverter":  "inverter",
        "stages":    [1, 4, 16, 48],
        "parts":     ["chain_p", "chain_n"],
    },
    "q_path_replica_x48": {
        "primitive": "q_path_replica",
        "ports":     ["Q", "QD", "VDD", "VSS"],
        "inverter":  "inverter",
        "stages":    [1, 4, 16, 48],
        "load":      {"w": 10.0, "l": 10.0},
        "parts":     ["chain", "load"],
    },
}

# ----------------------------------------------------------------------------
# Sensor cells
# ----------------------------------------------------------------------------
# Built only from the signed-off cells above, which each entry names by
# role, so that a change of R0 or C in a primitive's entry reaches the
# sensor too. The parts are the placed primitives.
SENSOR = {
    # RC poly-phase filter, its capacitors' bottom plates and the resistors'
    # wells on the drive nodes
    "polyphase_filter": {
        "primitive":  "polyphase_filter",
        "ports":      ["DP", "DN", "OP", "ON", "VSS"],
        "resistors":  "resistor_pair",
        "capacitors": "capacitor_array",
        "parts":      ["resistors", "capacitors"],
    },
}

ALL = {**CELLS, **VARIANTS, **LOGIC, **DRIVERS, **SENSOR}


def entry(name):
    if name not in ALL:
        raise KeyError(f"unknown cell '{name}': use one of {', '.join(ALL)}")
    return ALL[name]
