# ------------------------------------------------------------------
# settings.tcl      Floorplan and routing settings of the block
# ------------------------------------------------------------------
set design          ogtop_block
set utilisation     40
set aspect_ratio    1.0
set core_margin     4.8
set place_density   0.45
set pin_layers      {met3 met2}
set signal_layers   met1-met5

# Global routing leaves more of met1 to the pin access of the li1 pins than of the other layers.
set layer_adjustment {met1 0.5 met2 0.2 met3 0.2 met4 0.2 met5 0.2}

# power straps above the followpins, as the kit's hs platform draws them
set strap_met4      {-width 1.600 -pitch 27.140 -offset 13.570}
set strap_met5      {-width 1.600 -pitch 27.200 -offset 13.600}
