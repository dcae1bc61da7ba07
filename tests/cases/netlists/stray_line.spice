* a line that is neither a device nor a card
.subckt bad A VGND VNB VPB VPWR Y
R0 Y A 1k
.ends bad
