* no transistor, and named as neither a tap nor a fill cell
.subckt ogtop__empty_1 VGND VNB VPB VPWR
.ends ogtop__empty_1
