* a width that is no number
.subckt bad A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7x4 l=0.15
.ends bad
