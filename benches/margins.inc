* HEADROOM OVER THE TONE
* least Vds (Vsd) of each amplifier device and current source from 10 ns on, in mV
* signal TIA amplifier
let headroom = 1e3*(v(xdut.xcore.tia_sig))
meas tran vds_min_tia_sig_mv min headroom from=10n
* replica TIA amplifier
let headroom = 1e3*(v(xdut.xcore.tia_ref))
meas tran vds_min_tia_ref_mv min headroom from=10n
* signal follower current source
let headroom = 1e3*(v(vdd) - v(xdut.xcore.fol_sig))
meas tran vds_min_fol_sig_source_mv min headroom from=10n
* replica follower current source
let headroom = 1e3*(v(vdd) - v(xdut.xcore.fol_ref))
meas tran vds_min_fol_ref_source_mv min headroom from=10n
* VGA stage 1 tails
let headroom = 1e3*(v(xdut.xcore.xvga1.sp))
meas tran vds_min_vga1_tail_sig_mv min headroom from=10n
let headroom = 1e3*(v(xdut.xcore.sref))
meas tran vds_min_vga1_tail_ref_mv min headroom from=10n
* VGA stage 1 bleeders
let headroom = 1e3*(v(vdd) - v(xdut.xcore.v1p))
meas tran vds_min_vga1_bleeder_p_mv min headroom from=10n
let headroom = 1e3*(v(vdd) - v(xdut.xcore.v1n))
meas tran vds_min_vga1_bleeder_n_mv min headroom from=10n
* VGA stage 2 tails
let headroom = 1e3*(v(xdut.xcore.xvga2.sp))
meas tran vds_min_vga2_tail_sig_mv min headroom from=10n
let headroom = 1e3*(v(xdut.xcore.sref2))
meas tran vds_min_vga2_tail_ref_mv min headroom from=10n
* VGA stage 2 bleeders
let headroom = 1e3*(v(vdd) - v(xdut.xcore.v2p))
meas tran vds_min_vga2_bleeder_p_mv min headroom from=10n
let headroom = 1e3*(v(vdd) - v(xdut.xcore.v2n))
meas tran vds_min_vga2_bleeder_n_mv min headroom from=10n
* output buffer sinks
let headroom = 1e3*(v(outp))
meas tran vds_min_buffer_sink_p_mv min headroom from=10n
let headroom = 1e3*(v(outn))
meas tran vds_min_buffer_sink_n_mv min headroom from=10n
* steering pair tail and devices
let headroom = 1e3*(v(vdd) - v(xdut.xcore.xgm.t))
meas tran vds_min_gm_tail_mv min headroom from=10n
let headroom = 1e3*(v(xdut.xcore.xgm.ss) - v(iin))
meas tran vds_min_gm_sig_mv min headroom from=10n
let headroom = 1e3*(v(xdut.xcore.xgm.rs) - v(xdut.xcore.iref))
meas tran vds_min_gm_ref_mv min headroom from=10n
