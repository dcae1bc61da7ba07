* four sites of fill
.subckt ogtop__fill_4 VGND VNB VPB VPWR
.ends ogtop__fill_4
