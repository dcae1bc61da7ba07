* ogtop__o22ai_1: Y = !((A1 | A2) & (B1 | B2))
.subckt ogtop__o22ai_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 Y A2 n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 n0 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 n0 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A1 p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 p0 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 p1 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__o22ai_1
