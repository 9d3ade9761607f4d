* sky130_fd_sc_hd__einvp_2 extracted by Magic (rc) from sky130_fd_sc_hd__einvp_2.mag
.subckt sky130_fd_sc_hd__einvp_2 A TE VGND VNB VPB VPWR Z
X0 VPWR.t1 a_27_47.t3 a_215_309.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15
X1 a_204_47.t3 A.t0 Z.t1 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 VPWR.t0 TE.t3 a_27_47.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X3 Z.t0 A.t1 a_204_47.t2 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X4 a_215_309.t3 A.t2 Z.t3 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X5 Z.t2 A.t3 a_215_309.t2 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.16025 ps=1.325 w=1 l=0.15
X6 a_204_47.t0 TE.t1 VGND.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.097 ps=0.975 w=0.65 l=0.15
X7 VGND.t1 TE.t0 a_204_47.t1 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X8 a_215_309.t1 a_27_47.t2 VPWR.t2 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.16025 pd=1.325 as=0.1269 ps=1.21 w=0.94 l=0.15
X9 VGND.t2 TE.t2 a_27_47.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.1092 ps=1.36 w=0.42 l=0.15
R0 VGND.n1 VGND.t1 287.022
R1 VGND.n1 VGND.n0 190.831
R2 VGND.n0 VGND.t2 47.1434
R3 VGND.n0 VGND.t0 33.0774
R4 VGND VGND.n1 0.514329
R5 Z.n0 Z 591.4
R6 Z.n1 Z.n0 585
R7 Z Z.n2 185.195
R8 Z.n0 Z.t3 26.5955
R9 Z.n0 Z.t2 26.5955
R10 Z.n2 Z.t1 24.9236
R11 Z.n2 Z.t0 24.9236
R12 Z.n1 Z 6.78838
R13 Z Z.n1 6.4005
R14 VPWR.n1 VPWR.t0 736.409
R15 VPWR.n1 VPWR.n0 315.274
R16 VPWR.n0 VPWR.t2 28.2931
R17 VPWR.n0 VPWR.t1 28.2931
R18 VPWR VPWR.n1 0.487289
R19 A.n1 A.t2 212.081
R20 A.n0 A.t3 212.081
R21 A.n2 A.n1 189.245
R22 A.n1 A.t0 139.78
R23 A.n0 A.t1 139.78
R24 A.n1 A.n0 61.346
R25 A.n2 A 12.8005
R26 A A.n2 2.47068
R27 TE.n2 TE.t3 322.94
R28 TE.n0 TE.t0 263.493
R29 TE.n1 TE.t2 189.588
R30 TE.n3 TE.n2 173.91
R31 TE.n0 TE.t1 128.534
R32 TE.n1 TE.n0 128.534
R33 TE.n2 TE.n1 40.1672
R34 TE.n3 TE 14.8903
R35 TE TE.n3 2.87397
R36 VPB.t2 VPB.t0 556.386
R37 VPB.t1 VPB.t3 281.154
R38 VPB.t3 VPB.t4 248.599
R39 VPB.t0 VPB.t1 248.599
R40 VPB VPB.t2 189.409
R41 VNB.t2 VNB.t3 2677.02
R42 VNB.t0 VNB.t1 1352.75
R43 VNB.t3 VNB.t4 1196.12
R44 VNB.t1 VNB.t2 1196.12
R45 VNB VNB.t0 911.327
R46 a_204_47.n0 a_204_47.t0 24.9236
R47 a_204_47.t1 a_204_47.n0 24.9236
R48 a_204_47.n0 a_204_47.n1 262.096
R49 a_204_47.n1 a_204_47.t3 313.663
R50 a_204_47.n1 a_204_47.t2 209.923
R51 a_215_309.n0 a_215_309.n3 23.6405
R52 a_215_309.n3 a_215_309.t2 24.357
R53 a_215_309.n1 a_215_309.n2 286.329
R54 a_215_309.n1 a_215_309.t1 34.5803
R55 a_215_309.n3 a_215_309.n1 7.33561
R56 a_215_309.n2 a_215_309.t3 397.534
R57 a_215_309.n2 a_215_309.t0 431.471
R58 a_27_47.t1 a_27_47.n1 264.101
R59 a_27_47.n1 a_27_47.n0 232.799
R60 a_27_47.n0 a_27_47.t2 189.588
R61 a_27_47.n0 a_27_47.t3 253.853
R62 a_27_47.n1 a_27_47.t0 676.984
C0 A TE 0.00493f
C1 A VNB 0.27251f
C2 A VPB 0.07437f
C3 A VPWR 0.01962f
C4 A Z 0.12269f
C5 A.n0 VNB 0.06688f
C6 A.n1 VNB 0.09987f
C7 A.n2 VNB 0.02485f
C8 A.t0 VNB 0.02349f
C9 A.t1 VNB 0.02349f
C10 A.t2 VNB 0.03986f
C11 A.t3 VNB 0.03986f
C12 TE VNB 0.33156f
C13 TE.n0 VNB 0.06229f
C14 TE.n1 VNB 0.04102f
C15 TE.n2 VNB 0.08342f
C16 TE.n3 VNB 0.0247f
C17 TE.t0 VNB 0.04734f
C18 TE.t1 VNB 0.02906f
C19 TE.t2 VNB 0.02759f
C20 TE.t3 VNB 0.05095f
C21 VGND A 0.02276f
C22 VGND TE 0.04868f
C23 VGND VNB 0.66119f
C24 VGND VPB 0.0069f
C25 VGND VPWR 0.0621f
C26 VGND Z 0.01008f
C27 VGND.n0 VNB 0.02079f
C28 VGND.n1 VNB 0.20425f
C29 VGND.t0 VNB 0.01285f
C30 VGND.t1 VNB 0.03276f
C31 VGND.t2 VNB 0.00698f
C32 VPB TE 0.10743f
C33 VPB VNB 0.74744f
C34 VPB VPWR 0.07838f
C35 VPB Z 0.00515f
C36 VPB.t0 VNB 0.07355f
C37 VPB.t1 VNB 0.0484f
C38 VPB.t2 VNB 0.06814f
C39 VPB.t3 VNB 0.0484f
C40 VPB.t4 VNB 0.09681f
C41 VPWR TE 0.02152f
C42 VPWR VNB 0.62764f
C43 VPWR Z 0.00985f
C44 VPWR.n0 VNB 0.03411f
C45 VPWR.n1 VNB 0.27535f
C46 VPWR.t0 VNB 0.03753f
C47 VPWR.t1 VNB 0.01484f
C48 VPWR.t2 VNB 0.01484f
C49 Z TE 0.00101f
C50 Z VNB 0.17834f
C51 Z.n0 VNB 0.04992f
C52 Z.n1 VNB 0.0206f
C53 Z.n2 VNB 0.03225f
C54 Z.t0 VNB 0.01611f
C55 Z.t1 VNB 0.01611f
C56 Z.t2 VNB 0.02479f
C57 Z.t3 VNB 0.02479f
C58 a_204_47.n0 VNB 0.06649f
C59 a_204_47.n1 VNB 0.25296f
C60 a_204_47.t0 VNB 0.02124f
C61 a_204_47.t1 VNB 0.02124f
C62 a_204_47.t2 VNB 0.07461f
C63 a_204_47.t3 VNB 0.09166f
C64 a_215_309.n0 VNB 0.00477f
C65 a_215_309.n1 VNB 0.03989f
C66 a_215_309.n2 VNB 0.29715f
C67 a_215_309.n3 VNB 0.05684f
C68 a_215_309.t0 VNB 0.13063f
C69 a_215_309.t1 VNB 0.03291f
C70 a_215_309.t2 VNB 0.00159f
C71 a_215_309.t3 VNB 0.12743f
C72 a_27_47.n0 VNB 0.11406f
C73 a_27_47.n1 VNB 0.57341f
C74 a_27_47.t0 VNB 0.0823f
C75 a_27_47.t1 VNB 0.05779f
C76 a_27_47.t2 VNB 0.04431f
C77 a_27_47.t3 VNB 0.05265f
.ends
