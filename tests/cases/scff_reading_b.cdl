* SCFF, second reading of the master: the keepers M2 and M7 feed the rails DNR and DIL, which M1 bridges
* (the reading the datasheet of uvera_scff_1 rejects); slave and output as uvera_scff_1
.SUBCKT scff_reading_b CLK D VGND VNB VPB VPWR Q
XM11 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 DNR CLK DIL VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2 DNR DI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM3 DN D DNR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM4 DN DI XN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 XN CLK XI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM6 DI DB DIL VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM7 DIL DN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM8 XN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM9 DI DN XI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM10 XI DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM13 QN DI SWN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM14 SWN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM15 QD DN SWD VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM16 SWD CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM19 SPD DN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM24 SPN DI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM25 SPN CLK SPD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM26 QN QD SPN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM27 QD QN SPD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM28 QD QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM30 QN QD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM22 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XM23 Q QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS scff_reading_b
