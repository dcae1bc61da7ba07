* ogtop__maj3_1: Y = !(A & B | C & (A | B)), the inverted majority of three
.subckt ogtop__maj3_1 A B C VGND VNB VPB VPWR Y
XMN0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 Y C n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A p0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 p0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C p1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__maj3_1
