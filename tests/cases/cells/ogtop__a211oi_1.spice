* ogtop__a211oi_1: Y = !(A1 & A2 | B1 | C1)
.subckt ogtop__a211oi_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XMN0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 p1 B1 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 Y C1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__a211oi_1
