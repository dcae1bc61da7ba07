* ogtop__inv_4: Y = !A
.subckt ogtop__inv_4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 nf=4
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 nf=4
.ends ogtop__inv_4
