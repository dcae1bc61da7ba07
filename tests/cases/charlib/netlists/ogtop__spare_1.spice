* ogtop__spare_1: no transistor, and named as neither a tap nor a fill cell
.subckt ogtop__spare_1 VGND VNB VPB VPWR
.ends ogtop__spare_1
