* sky130_fd_sc_hd__einvp_2 extracted by Magic (c) from sky130_fd_sc_hd__einvp_2.mag
.subckt sky130_fd_sc_hd__einvp_2 A TE VGND VNB VPB VPWR Z
X0 VPWR a_27_47# a_215_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15
X1 a_204_47# A Z VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 VPWR TE a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X3 Z A a_204_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X4 a_215_309# A Z VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X5 Z A a_215_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.16025 ps=1.325 w=1 l=0.15
X6 a_204_47# TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.097 ps=0.975 w=0.65 l=0.15
X7 VGND TE a_204_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X8 a_215_309# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16025 pd=1.325 as=0.1269 ps=1.21 w=0.94 l=0.15
X9 VGND TE a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.1092 ps=1.36 w=0.42 l=0.15
C0 A TE 0.00493f
C1 A VNB 0.19895f
C2 A VPB 0.07437f
C3 TE VNB 0.27695f
C4 TE VPB 0.10743f
C5 VGND A 0.02276f
C6 VGND TE 0.04868f
C7 VGND VNB 0.38599f
C8 VGND VPB 0.0069f
C9 VGND VPWR 0.0621f
C10 VGND Z 0.01008f
C11 VGND a_204_47# 0.27332f
C12 VGND a_215_309# 0.00631f
C13 VGND a_27_47# 0.12245f
C14 VPB VNB 0.69336f
C15 VPWR A 0.01962f
C16 VPWR TE 0.02152f
C17 VPWR VNB 0.31664f
C18 VPWR VPB 0.07838f
C19 VPWR a_204_47# 0.00358f
C20 VPWR a_215_309# 0.3359f
C21 VPWR a_27_47# 0.15671f
C22 Z A 0.12269f
C23 Z TE 0.00101f
C24 Z VNB 0.01387f
C25 Z VPB 0.00515f
C26 Z VPWR 0.00985f
C27 Z a_204_47# 0.05513f
C28 Z a_215_309# 0.10894f
C29 Z a_27_47# 0.03619f
C30 a_204_47# A 0.05299f
C31 a_204_47# TE 0.0212f
C32 a_204_47# VNB 0.02739f
C33 a_204_47# VPB 0
C34 a_204_47# a_27_47# 0.11639f
C35 a_215_309# A 0.05783f
C36 a_215_309# TE 0.00459f
C37 a_215_309# VNB 0.02442f
C38 a_215_309# VPB 0.02208f
C39 a_215_309# a_204_47# 0.00537f
C40 a_215_309# a_27_47# 0.15018f
C41 a_27_47# A 0.03667f
C42 a_27_47# TE 0.21106f
C43 a_27_47# VNB 0.14867f
C44 a_27_47# VPB 0.09488f
.ends
