* ogtop__tap_1: ties the n well to VPWR and the substrate to VGND
.subckt ogtop__tap_1 VGND VNB VPB VPWR
.ends ogtop__tap_1
