* a second inverter under the name of the library's inv_1
.subckt ogtop__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends ogtop__inv_1
