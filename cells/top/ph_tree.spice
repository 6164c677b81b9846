.subckt ph_tree D0P D0N D1P D1N D2P D2N D3P D3N
+ PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N PH4P PH4N PH5P PH5N PH6P PH6N PH7P PH7N
+ CK4P CK4N IB VREG VDD VSS

* phase buffers, PHk from core k mod 4, inverted from PH4 on
xbuf0 D0P D0N PH0P PH0N IB VREG VDD VSS ph_buf
xbuf1 D1P D1N PH1P PH1N IB VREG VDD VSS ph_buf
xbuf2 D2P D2N PH2P PH2N IB VREG VDD VSS ph_buf
xbuf3 D3P D3N PH3P PH3N IB VREG VDD VSS ph_buf
xbuf4 D0N D0P PH4P PH4N IB VREG VDD VSS ph_buf
xbuf5 D1N D1P PH5P PH5N IB VREG VDD VSS ph_buf
xbuf6 D2N D2P PH6P PH6N IB VREG VDD VSS ph_buf
xbuf7 D3N D3P PH7P PH7N IB VREG VDD VSS ph_buf

* divider drivers, PH0's feeds the divider and the rest drive replica loads
xdrv0 PH0P PH0N CK4P CK4N IB VDD VSS div_drv
xdrv1 PH1P PH1N r1p r1n IB VDD VSS div_drv
xdrv2 PH2P PH2N r2p r2n IB VDD VSS div_drv
xdrv3 PH3P PH3N r3p r3n IB VDD VSS div_drv
xdrv4 PH4P PH4N r4p r4n IB VDD VSS div_drv
xdrv5 PH5P PH5N r5p r5n IB VDD VSS div_drv
xdrv6 PH6P PH6N r6p r6n IB VDD VSS div_drv
xdrv7 PH7P PH7N r7p r7n IB VDD VSS div_drv
xload1 r1p r1n VDD VSS div_load
xload2 r2p r2n VDD VSS div_load
xload3 r3p r3n VDD VSS div_load
xload4 r4p r4n VDD VSS div_load
xload5 r5p r5n VDD VSS div_load
xload6 r6p r6n VDD VSS div_load
xload7 r7p r7n VDD VSS div_load
.ends ph_tree
