* a tap cell with a signal port
.subckt ogtop__tap_2 A VGND VNB VPB VPWR
.ends ogtop__tap_2
