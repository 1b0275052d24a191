MALIFT ac: transimpedance, band edges and peaking
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

.control
set num_threads=1
op
.include settle_chain.inc
if settled = 1
  ac dec 40 10 10g
  * each stage output too, for the stage figures
  write ac.raw v(outp) v(outn) v(xdut.xcore.tia_sig) v(xdut.xcore.tia_ref) v(xdut.xcore.fol_sig) v(xdut.xcore.fil_ref) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
end
.endc
.end
