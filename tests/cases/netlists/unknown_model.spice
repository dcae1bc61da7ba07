* a device of a model that the library does not draw
.subckt bad A VGND VNB VPB VPWR Y
XM0 Y A VGND VNB nokit__nfet_01v8 w=0.74 l=0.15
.ends bad
