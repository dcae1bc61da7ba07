<!-- written for the test: the README's cell table with a22oi_1 at 6 sites, where its LEF is 5 sites wide -->

## 1 Cells

<!-- cell table: written by make readme from lef/, lib/ and the kit's hs LEF; do not edit -->
The library holds the following cells. Widths are in sites of 0.48 um, read
from the LEF views in lef/, with the width of the kit's high-speed (hs) cell of
the same name beside them. A logic cell's function is the one given in
lib/ogtop_tt_025C_1v80.lib, and a cell without logic is described by the title
line of its netlist.

| Cell | Function | Sites | hs sites |
|---|---|---|---|
| ogtop__inv_1 | Y = !A | 2 | 3 |
| ogtop__nand2_1 | Y = !(A & B) | 3 | 3 |
| ogtop__a22oi_1 | Y = !((A1 & A2) \| (B1 & B2)) | 6 | 6 |
| ogtop__tap_1 | ties the n well to VPWR and the substrate to VGND | 1 | 1 |
| ogtop__fill_1 | rails and wells only | 1 | 1 |

<!-- end of the cell table -->

Text after the table stays as it is.
