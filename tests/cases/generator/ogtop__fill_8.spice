* a fill cell that holds an nfet
.subckt ogtop__fill_8 VGND VNB VPB VPWR
XMN0 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ogtop__fill_8
