* a device multiplier, which the library does not draw
.subckt bad A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=2
.ends bad
