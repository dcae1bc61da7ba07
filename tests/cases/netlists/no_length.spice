* a transistor without its length
.subckt bad A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 nf=1
.ends bad
