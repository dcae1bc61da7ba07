* ogtop__nine_1: an inverter of nine fingers, five n and four p, one past the largest cell that CI enumerates
.subckt ogtop__nine_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=3.70 l=0.15 nf=5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 nf=4
.ends ogtop__nine_1
