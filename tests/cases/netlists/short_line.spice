* a transistor line without its body node
.subckt bad A VGND VNB VPB VPWR Y
XM0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends bad
