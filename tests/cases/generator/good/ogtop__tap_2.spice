* two sites of taps
.subckt ogtop__tap_2 VGND VNB VPB VPWR
.ends ogtop__tap_2
