MALIFT hd3: 200 MHz tone scaled to 500 mVpp differential output
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

.control
set num_threads=1
op
.include settle_chain.inc
if settled = 1
  set tone_swing = 0.5
  .include tone.inc
  * the lit operating point that the transient starts from, checked as the dark one
  op
  .include settle_chain.inc
end
if settled = 1
  * 20 ps and a 10 ns lead-in held HD3 within 0.01 dB of 5 ps and 30 ns (tt and ff_cold) in a quarter of the time
  tran 20p 50n 5n
  * each stage output too, for the stage figures
  write hd3.raw v(outp) v(outn) v(xdut.xcore.tia_sig) v(xdut.xcore.tia_ref) v(xdut.xcore.fol_sig) v(xdut.xcore.fil_ref) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
  .include margins.inc
end
.endc
.end
