* ogtop__fill_1: rails and wells only
.subckt ogtop__fill_1 VGND VNB VPB VPWR
.ends ogtop__fill_1
