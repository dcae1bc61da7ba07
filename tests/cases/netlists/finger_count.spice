* devices that fix their own finger count, w being the total width
.subckt pair A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=2
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
+ nf=3
.ends pair
