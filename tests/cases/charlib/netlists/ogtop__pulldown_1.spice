* ogtop__pulldown_1: an nfet alone, so Y floats while A is low
.subckt ogtop__pulldown_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends ogtop__pulldown_1
