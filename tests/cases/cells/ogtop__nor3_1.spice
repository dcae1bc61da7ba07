* ogtop__nor3_1: Y = !(A | B | C)
.subckt ogtop__nor3_1 A B C VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 p0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 p1 B p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C p1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__nor3_1
