* ogtop__mux2i_1: Y = !(S ? A1 : A0), with its select inverter
.subckt ogtop__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XMN0 Y A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN4 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A0 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y sb p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 p0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends ogtop__mux2i_1
