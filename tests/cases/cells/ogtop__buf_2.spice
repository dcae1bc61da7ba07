* ogtop__buf_2: X = A, an inverter driving an inverter of two fingers
.subckt ogtop__buf_2 A VGND VNB VPB VPWR X
XMN0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 X m VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 nf=2
XMP1 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=2
.ends ogtop__buf_2
