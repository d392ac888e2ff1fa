* qserl_inv_1: QSERL inverter, Y = !A; pull-up fed from PC and pull-down returned to PCB, each joined to Y through a clamp diode
.subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR Y
*.PININFO A:I PC:B PCB:B VGND:B VNB:B VPB:B VPWR:B Y:O
XMP VP A PC VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XDP Y Y VP VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XDN Y Y VN VNB sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.35 m=2
XMN VN A PCB VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
