.subckt kit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB kit__nfet w=420000u l=150000u
X1 Y A VPWR VPB kit__pfet w=640000u l=150000u
.ends
.subckt kit__nand2_2 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB kit__pfet w=1e+06u l=150000u
.ends
.subckt kit__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO 0.01
.ends
.subckt kit__fill_1 VGND VNB VPB VPWR
.ends
.subckt kit__tap_1 VGND VPWR
.ends
.subckt kit__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB kit__pfet w=870000u l=590000u
X1 VGND VPWR VGND VNB kit__nfet w=550000u l=590000u
.ends
