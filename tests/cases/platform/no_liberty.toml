# ------------------------------------------------------------------
# no_liberty.toml   Library whose typical Liberty is missing
# ------------------------------------------------------------------
[library]
cells = ["ogtop__inv_1", "ogtop__nand2_1", "ogtop__a22oi_1", "ogtop__tap_1", "ogtop__fill_1"]

[[corner]]
name = "tt_025C_1v80"
lib  = ["tests/cases/platform/ogtop_tt_025C_1v80.lib"]
