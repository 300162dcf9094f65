* devcase with an nfet the schematic lacks
.subckt devcase A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X2 y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X3 n1 B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15
X4 y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
.ends devcase
