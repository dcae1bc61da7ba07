* ogtop__buf_1: Y = A, a cell outside cells/ for the command line of the characterisation
.subckt ogtop__buf_1 A VGND VNB VPB VPWR Y
XMN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends ogtop__buf_1
