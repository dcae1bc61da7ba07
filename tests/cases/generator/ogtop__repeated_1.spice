* an nfet whose width is given twice
.subckt ogtop__repeated_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
+ w=0.42
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__repeated_1
