* ogtop__nor4_1: Y = !(A | B | C | D)
.subckt ogtop__nor4_1 A B C D VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 p0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
XMP1 p1 B p0 VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
XMP2 p2 C p1 VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
XMP3 Y D p2 VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
.ends ogtop__nor4_1
