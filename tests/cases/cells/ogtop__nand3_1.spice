* ogtop__nand3_1: Y = !(A & B & C)
.subckt ogtop__nand3_1 A B C VGND VNB VPB VPWR Y
XMN0 Y A n0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 n0 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__nand3_1
