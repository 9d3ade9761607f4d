* Stand-in for a disabled driver: 1 fF on Z, and with A high 2 fF more whose charge follows
* 1.08 tanh(v(z) / 1.08), so that it saturates below VDD as a stack node does.
.subckt follower A TE VGND VNB VPB VPWR Z
c1 z vgnd 1f
b1 z vgnd i=2f*ddt(1.08*tanh(v(z)/1.08))*v(a)/1.8
.ends
