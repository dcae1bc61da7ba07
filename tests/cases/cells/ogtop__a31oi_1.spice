* ogtop__a31oi_1: Y = !(A1 & A2 & A3 | B1)
.subckt ogtop__a31oi_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 n1 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 p0 A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__a31oi_1
