* devcase, M1 drawn as two fingers of 0.42 and 0.58 um
.subckt devcase A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.174 pd=1.74 as=0.174 ps=1.74 w=0.58 l=0.15
X2 y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X3 y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X4 n1 B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15
Cw0 A VGND 1.2e-16
Cw1 y n1 3.4e-17
.ends devcase
