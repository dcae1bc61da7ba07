* ogtop__xor2_1: Y = A ^ B = !(A & B | m), m = !(A | B)
.subckt ogtop__xor2_1 A B VGND VNB VPB VPWR Y
XMN0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 m A p0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 p0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2 Y m p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends ogtop__xor2_1
