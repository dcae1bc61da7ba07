* ogtop__a32oi_1: Y = !(A1 & A2 & A3 | B1 & B2)
.subckt ogtop__a32oi_1 A1 A2 A3 B1 B2 VGND VNB VPB VPWR Y
XMN0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 n1 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN4 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A1 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y A2 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y A3 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 p0 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 p0 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__a32oi_1
