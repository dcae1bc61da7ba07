* a length given again on a continuation line, after a comment
.subckt bad A VGND VNB VPB VPWR Y
* the pfet
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12
+ l=0.15 l=0.18
.ends bad
