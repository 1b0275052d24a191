* SATURATION PROBES
* The kit model's vds and vdss of every device that margins.inc reads, saved for the
* transient. Naming a probe stops ngspice from saving every node by default, so the deck
* must save all as well. A probe missing here makes margins.inc fail, not read zero.

* FOLLOWERS
* current sources
save @n.xdut.xcore.xfol_sig.xm2.nsg13_lv_pmos[vds] @n.xdut.xcore.xfol_sig.xm2.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xfol_ref.xm2.nsg13_lv_pmos[vds] @n.xdut.xcore.xfol_ref.xm2.nsg13_lv_pmos[vdss]

* VGA STAGE 1
* pair
save @n.xdut.xcore.xvga1.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga1.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xvga1.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga1.xm2.nsg13_lv_nmos[vdss]

* tails
save @n.xdut.xcore.xvga1.xmt1.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga1.xmt1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xvga1.xmt2.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga1.xmt2.nsg13_lv_nmos[vdss]

* bleeders
save @n.xdut.xcore.xvga1.xmb1.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga1.xmb1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xvga1.xmb2.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga1.xmb2.nsg13_lv_pmos[vdss]

* cross-coupled loads
save @n.xdut.xcore.xvga1.xmx1.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga1.xmx1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xvga1.xmx2.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga1.xmx2.nsg13_lv_pmos[vdss]

* common-mode sink
save @n.xdut.xcore.xvga1.xms.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga1.xms.nsg13_lv_nmos[vdss]

* VGA STAGE 2
* pair
save @n.xdut.xcore.xvga2.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga2.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xvga2.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga2.xm2.nsg13_lv_nmos[vdss]

* tails
save @n.xdut.xcore.xvga2.xmt1.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga2.xmt1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xvga2.xmt2.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga2.xmt2.nsg13_lv_nmos[vdss]

* bleeders
save @n.xdut.xcore.xvga2.xmb1.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga2.xmb1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xvga2.xmb2.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga2.xmb2.nsg13_lv_pmos[vdss]

* cross-coupled loads
save @n.xdut.xcore.xvga2.xmx1.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga2.xmx1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xvga2.xmx2.nsg13_lv_pmos[vds] @n.xdut.xcore.xvga2.xmx2.nsg13_lv_pmos[vdss]

* common-mode sink
save @n.xdut.xcore.xvga2.xms.nsg13_lv_nmos[vds] @n.xdut.xcore.xvga2.xms.nsg13_lv_nmos[vdss]

* OUTPUT BUFFER
* sinks
save @n.xdut.xcore.xbuf.xms1.nsg13_lv_nmos[vds] @n.xdut.xcore.xbuf.xms1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xbuf.xms2.nsg13_lv_nmos[vds] @n.xdut.xcore.xbuf.xms2.nsg13_lv_nmos[vdss]

* STEERING PAIR
* tail
save @n.xdut.xcore.xgm.xmt.nsg13_lv_pmos[vds] @n.xdut.xcore.xgm.xmt.nsg13_lv_pmos[vdss]

* pair
save @n.xdut.xcore.xgm.xms.nsg13_lv_pmos[vds] @n.xdut.xcore.xgm.xms.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xgm.xmr.nsg13_lv_pmos[vds] @n.xdut.xcore.xgm.xmr.nsg13_lv_pmos[vdss]

* sink on the signal input
save @n.xdut.xcore.xgm.xmk.nsg13_lv_nmos[vds] @n.xdut.xcore.xgm.xmk.nsg13_lv_nmos[vdss]

* GAIN CONTROLLER
* outputs into the gain devices' gates
save @n.xdut.xcore.xctl.xmpo1.nsg13_lv_pmos[vds] @n.xdut.xcore.xctl.xmpo1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xctl.xmpo2.nsg13_lv_pmos[vds] @n.xdut.xcore.xctl.xmpo2.nsg13_lv_pmos[vdss]
