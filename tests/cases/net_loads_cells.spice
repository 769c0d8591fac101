.subckt kit__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt kit__nand2_2 A B VGND VNB VPB VPWR
+ Y
.ends
.subckt kit__conb_1 VGND VNB VPB VPWR HI LO
.ends
