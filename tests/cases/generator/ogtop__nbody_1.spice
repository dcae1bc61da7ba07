* an nfet with its body on the n well
.subckt ogtop__nbody_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VPB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__nbody_1
