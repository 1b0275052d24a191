* MALIFT top level: leaf cells, estimated wire loads, ports

* CORE WITH LOOP BREAK POINTS
* fbin, ctrl_amp/ctrl_gm and cmo/cmi are joined by malift below; the stability
* testbenches instantiate the core directly and inject across each pair.
.subckt malift_core iin fbin ctrl_amp ctrl_gm cmo cmi vgain ibias outp outn vdd vss
xtia iin fbin iref iref tia_sig tia_ref vdd vss tia_pair
xfol_sig tia_sig fol_sig ib_fol1 vdd vss follower
xfol_ref tia_ref fol_ref ib_fol2 vdd vss follower
xfilter fol_ref fil_ref vss ref_filter
xvga1 fol_sig fil_ref v1p v1n sref ictl1 ib_vga1 vdd vss vga_stage
xvga2 v1p v1n v2p v2n sref2 ictl2 ib_vga2 vdd vss vga_stage2
xctl vgain ictl1 ictl2 ib_ctl vdd vss gain_ctrl
xbuf v2p v2n outp outn ib_buf vdd vss out_buffer
xgm ctrl_gm iin iref sref cmo cmi vref ib_gm vdd vss offset_gm
xerr outp outn ctrl_amp ib_err vdd vss error_amp
xbias ibias ib_gm ib_vga1 ib_vga2 ib_buf ib_fol1 ib_fol2 ib_err vref ib_ctl vdd vss bias

* WIRE LOADS
* 0.1 fF per um of route to vss; estimated route length beside each net. The TIA
* outputs have none, since the drawn tia_pair holds their wiring.
cw_iin iin vss 10f            $ 100 um, pad to TIA and steering pair
cw_iref iref vss 5f           $ 50 um, steering pair to replica TIA
cw_fol_sig fol_sig vss 8f     $ 80 um, follower to VGA stage 1
cw_fol_ref fol_ref vss 2f     $ 20 um
cw_fil_ref fil_ref vss 8f     $ 80 um, filter to VGA stage 1
cw_v1p v1p vss 4f             $ 40 um
cw_v1n v1n vss 4f             $ 40 um
cw_v2p v2p vss 4f             $ 40 um
cw_v2n v2n vss 4f             $ 40 um
cw_outp outp vss 10f          $ 100 um, buffer to pad
cw_outn outn vss 10f          $ 100 um
cw_sref sref vss 20f          $ 200 um, VGA stage 1 to servo
cw_ctrl_amp ctrl_amp vss 10f  $ 100 um
cw_ctrl_gm ctrl_gm vss 10f    $ 100 um
cw_cmo cmo vss 2f             $ 20 um
cw_vgain vgain vss 10f        $ 100 um, pad to the gain controller
cw_ictl1 ictl1 vss 15f        $ 150 um, gain controller to VGA stage 1
cw_ictl2 ictl2 vss 15f        $ 150 um
cw_vref vref vss 20f          $ 200 um
cw_ib_gm ib_gm vss 20f        $ 200 um, bias lines
cw_ib_vga1 ib_vga1 vss 20f    $ 200 um
cw_ib_vga2 ib_vga2 vss 20f    $ 200 um
cw_ib_buf ib_buf vss 30f      $ 300 um
cw_ib_fol1 ib_fol1 vss 20f    $ 200 um
cw_ib_fol2 ib_fol2 vss 20f    $ 200 um
cw_ib_err ib_err vss 30f      $ 300 um
cw_ib_ctl ib_ctl vss 20f      $ 200 um
.ends malift_core

* CHIP
.subckt malift iin vgain ibias outp outn vdd vss
xcore iin iin ctrl ctrl cm cm vgain ibias outp outn vdd vss malift_core
.ends malift
