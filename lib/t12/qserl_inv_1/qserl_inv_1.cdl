* qserl_inv_1: QSERL inverter, Y = !A; pull-up fed from PC, pull-down returned to PCB, each through a clamp diode
.subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR Y
*.PININFO A:I PC:B PCB:B VGND:B VNB:B VPB:B VPWR:B Y:O
XDP VP VP PC VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XMP Y A VP VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN Y A VN VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDN VN VN PCB VNB sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.35 m=2
.ends
