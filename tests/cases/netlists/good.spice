* a two-device cell written the way the kit writes sizes
.subckt pair A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=1.0u l=0.15u
.ends pair
