.subckt cdac_unit top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ 8 fF: (1.85 + 0.15 um)^2 at 2 fF/um^2
.ends cdac_unit

.subckt cdac_group2 top bottom
X1 top bottom cdac_unit
X2 top bottom cdac_unit
.ends cdac_group2

.subckt cdac_group4 top bottom
X1 top bottom cdac_group2
X2 top bottom cdac_group2
.ends cdac_group4

.subckt cdac_group8 top bottom
X1 top bottom cdac_group4
X2 top bottom cdac_group4
.ends cdac_group8

.subckt cdac_group16 top bottom
X1 top bottom cdac_group8
X2 top bottom cdac_group8
.ends cdac_group16

.subckt cdac_group32 top bottom
X1 top bottom cdac_group16
X2 top bottom cdac_group16
.ends cdac_group32

.subckt cdac_group64 top bottom
X1 top bottom cdac_group32
X2 top bottom cdac_group32
.ends cdac_group64

.subckt cdac_group128 top bottom
X1 top bottom cdac_group64
X2 top bottom cdac_group64
.ends cdac_group128

.subckt cdac_group256 top bottom
X1 top bottom cdac_group128
X2 top bottom cdac_group128
.ends cdac_group256

.subckt cdac_group512 top bottom
X1 top bottom cdac_group256
X2 top bottom cdac_group256
.ends cdac_group512

.subckt cdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd

* BINARY ARRAY
X9 top b9 cdac_group512
X8 top b8 cdac_group256
X7 top b7 cdac_group128
X6 top b6 cdac_group64
X5 top b5 cdac_group32
X4 top b4 cdac_group16
X3 top b3 cdac_group8
X2 top b2 cdac_group4
X1 top b1 cdac_group2
X0 top b0 cdac_unit
XD top bd cdac_unit

* WIRE LOADS
* The met3 bottom plates face the substrate, so each bit gets about 0.05 fF a unit plus its route.
Ctop top 0 100f $ wire: top-plate route in met4 across the array
C9 b9 0 28f $ wire
C8 b8 0 15f $ wire
C7 b7 0 8.4f $ wire
C6 b6 0 5.2f $ wire
C5 b5 0 3.6f $ wire
C4 b4 0 2.8f $ wire
C3 b3 0 2.4f $ wire
C2 b2 0 2.2f $ wire
C1 b1 0 2.1f $ wire
C0 b0 0 2.05f $ wire
CD bd 0 2.05f $ wire
.ends cdac
