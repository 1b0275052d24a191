* SATURATION MARGINS OVER THE TONE
* Least Vds - Vdsat from 10 ns on, in mV, from the kit model's own vds and vdss, which
* margins_save.inc saves before the transient. Negative means the device reached triode.
* PSP gives both as magnitudes, for PMOS too.
* Not listed: diode-connected devices and the TIA loads M5 and M10, followers with the
* drain on a supply (follower M1, TIA M3 and M8, VGA MF, buffer MF1 and MF2), the VGA gain
* devices MV and the switches MSW, which work in triode, and the loops and bias cell outside the chain.

* ngspice does not flag a probe that margins_save.inc leaves out, and returns the device's
* present value as a scalar instead. margin_mv indexes every probe over the whole run,
* which fails on such a scalar, and each block clears its vector, so the measure fails too.
let last = length(time) - 1
define margin_mv(vds, vdss) 1e3*(vds[0,last] - vdss[0,last])

* TIA AMPLIFIERS
* The TIA pair is the extracted layout, in which Magic numbers the devices as single-finger
* units (x0, x1 ...) with no link to the schematic names, and under --schematic those units
* do not exist. No stable name reaches their vdss, so these print the least Vds from the
* labelled nets instead (vds_min_*, mV).
let margin = 1e3*v(xdut.xcore.tia_sig)
meas tran vds_min_tia_amp_sig_mv min margin from=10n
unlet margin

let margin = 1e3*v(xdut.xcore.tia_ref)
meas tran vds_min_tia_amp_ref_mv min margin from=10n
unlet margin

* peaking paths
let margin = 1e3*v(xdut.xcore.xtia.peak_sig)
meas tran vds_min_tia_peak_sig_mv min margin from=10n
unlet margin

let margin = 1e3*v(xdut.xcore.xtia.peak_ref)
meas tran vds_min_tia_peak_ref_mv min margin from=10n
unlet margin

let margin = 1e3*(v(vdd) - v(xdut.xcore.xtia.invert_sig))
meas tran vds_min_tia_invert_sig_mv min margin from=10n
unlet margin

let margin = 1e3*(v(vdd) - v(xdut.xcore.xtia.invert_ref))
meas tran vds_min_tia_invert_ref_mv min margin from=10n
unlet margin

* FOLLOWERS
* current sources
let margin = margin_mv(@n.xdut.xcore.xfol_sig.xm2.nsg13_lv_pmos[vds], @n.xdut.xcore.xfol_sig.xm2.nsg13_lv_pmos[vdss])
meas tran sat_margin_fol_sig_source_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xfol_ref.xm2.nsg13_lv_pmos[vds], @n.xdut.xcore.xfol_ref.xm2.nsg13_lv_pmos[vdss])
meas tran sat_margin_fol_ref_source_mv min margin from=10n
unlet margin

* VGA STAGE 1
* pair
let margin = margin_mv(@n.xdut.xcore.xvga1.xm1.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga1.xm1.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga1_pair_sig_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga1.xm2.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga1.xm2.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga1_pair_ref_mv min margin from=10n
unlet margin

* tails
let margin = margin_mv(@n.xdut.xcore.xvga1.xmt1.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga1.xmt1.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga1_tail_sig_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga1.xmt2.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga1.xmt2.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga1_tail_ref_mv min margin from=10n
unlet margin

* bleeders
let margin = margin_mv(@n.xdut.xcore.xvga1.xmb1.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga1.xmb1.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga1_bleeder_p_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga1.xmb2.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga1.xmb2.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga1_bleeder_n_mv min margin from=10n
unlet margin

* cross-coupled loads
let margin = margin_mv(@n.xdut.xcore.xvga1.xmx1.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga1.xmx1.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga1_cross_p_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga1.xmx2.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga1.xmx2.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga1_cross_n_mv min margin from=10n
unlet margin

* common-mode sink
let margin = margin_mv(@n.xdut.xcore.xvga1.xms.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga1.xms.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga1_cm_sink_mv min margin from=10n
unlet margin

* VGA STAGE 2
* pair
let margin = margin_mv(@n.xdut.xcore.xvga2.xm1.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga2.xm1.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga2_pair_sig_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga2.xm2.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga2.xm2.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga2_pair_ref_mv min margin from=10n
unlet margin

* tails
let margin = margin_mv(@n.xdut.xcore.xvga2.xmt1.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga2.xmt1.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga2_tail_sig_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga2.xmt2.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga2.xmt2.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga2_tail_ref_mv min margin from=10n
unlet margin

* bleeders
let margin = margin_mv(@n.xdut.xcore.xvga2.xmb1.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga2.xmb1.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga2_bleeder_p_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga2.xmb2.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga2.xmb2.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga2_bleeder_n_mv min margin from=10n
unlet margin

* cross-coupled loads
let margin = margin_mv(@n.xdut.xcore.xvga2.xmx1.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga2.xmx1.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga2_cross_p_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xvga2.xmx2.nsg13_lv_pmos[vds], @n.xdut.xcore.xvga2.xmx2.nsg13_lv_pmos[vdss])
meas tran sat_margin_vga2_cross_n_mv min margin from=10n
unlet margin

* common-mode sink
let margin = margin_mv(@n.xdut.xcore.xvga2.xms.nsg13_lv_nmos[vds], @n.xdut.xcore.xvga2.xms.nsg13_lv_nmos[vdss])
meas tran sat_margin_vga2_cm_sink_mv min margin from=10n
unlet margin

* OUTPUT BUFFER
* sinks
let margin = margin_mv(@n.xdut.xcore.xbuf.xms1.nsg13_lv_nmos[vds], @n.xdut.xcore.xbuf.xms1.nsg13_lv_nmos[vdss])
meas tran sat_margin_buffer_sink_p_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xbuf.xms2.nsg13_lv_nmos[vds], @n.xdut.xcore.xbuf.xms2.nsg13_lv_nmos[vdss])
meas tran sat_margin_buffer_sink_n_mv min margin from=10n
unlet margin

* STEERING PAIR
* tail
let margin = margin_mv(@n.xdut.xcore.xgm.xmt.nsg13_lv_pmos[vds], @n.xdut.xcore.xgm.xmt.nsg13_lv_pmos[vdss])
meas tran sat_margin_gm_tail_mv min margin from=10n
unlet margin

* pair
let margin = margin_mv(@n.xdut.xcore.xgm.xms.nsg13_lv_pmos[vds], @n.xdut.xcore.xgm.xms.nsg13_lv_pmos[vdss])
meas tran sat_margin_gm_sig_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xgm.xmr.nsg13_lv_pmos[vds], @n.xdut.xcore.xgm.xmr.nsg13_lv_pmos[vdss])
meas tran sat_margin_gm_ref_mv min margin from=10n
unlet margin

* sink on the signal input
let margin = margin_mv(@n.xdut.xcore.xgm.xmk.nsg13_lv_nmos[vds], @n.xdut.xcore.xgm.xmk.nsg13_lv_nmos[vdss])
meas tran sat_margin_gm_sink_mv min margin from=10n
unlet margin

* GAIN CONTROLLER
* outputs into the gain devices' gates, which sit up to 0.7 V above the VGA sources
let margin = margin_mv(@n.xdut.xcore.xctl.xmpo1.nsg13_lv_pmos[vds], @n.xdut.xcore.xctl.xmpo1.nsg13_lv_pmos[vdss])
meas tran sat_margin_ctl_out1_mv min margin from=10n
unlet margin

let margin = margin_mv(@n.xdut.xcore.xctl.xmpo2.nsg13_lv_pmos[vds], @n.xdut.xcore.xctl.xmpo2.nsg13_lv_pmos[vdss])
meas tran sat_margin_ctl_out2_mv min margin from=10n
unlet margin

undefine margin_mv
unlet last
