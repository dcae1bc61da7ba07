* ogtop__a22oi_out_largest: a22oi_out at W_n1 = 0.745, W_n = 0.745, W_p = 1.44 um (largest corner of its search box)
.subckt ogtop__a22oi_out_largest A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0 Y A1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.745 l=0.15
XMN1 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.745 l=0.15
XMN2 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.745 l=0.15
XMN3 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.745 l=0.15
XMP0 Y A1 p0 VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
XMP1 Y A2 p0 VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
XMP2 p0 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
XMP3 p0 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15
.ends ogtop__a22oi_out_largest
