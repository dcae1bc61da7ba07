* a finger count written as a word
.subckt bad A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=two
.ends bad
