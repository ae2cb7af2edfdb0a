# Stick cases drawn by tests/test_case_drc.py, for signoff's drc only:
# signoff run tests/cases/uf_cases.toml --only drc
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["c_bridge", "c_bus", "c_gate_slots_n", "c_gate_slots_p", "c_inverter", "c_jog",
         "c_lane_gives_way", "c_no_p1", "c_rail_bar", "c_series", "c_series_left_out",
         "c_series_three_slots", "c_stub_gives_way", "c_two_lanes", "c_via_pad_fill"]
layout = "build/cases/{cell}.gds"
lef = ["build/cases/{cell}.lef"]
