MALIFT hd3: 200 MHz tone at 500 mVpp differential output, sized at the lit point
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

.control
set num_threads=1
op
.include settle_chain.inc
if settled = 1
  * a named probe stops the default save of every node, so all is saved too
  save all
  .include margins_save.inc

  * 20 ps and a 10 ns lead-in held HD3 within 0.01 dB of 5 ps and 30 ns (tt and ff_cold) in a quarter of the time
  set tone_swing = 0.5
  set tone_step = 20p
  set tone_stop = 50n
  set tone_start = 5n
  set tone_periods = 8
  .include tone.inc

  if $tone_state = 1
    * each stage output too, for the stage figures
    write hd3.raw v(outp) v(outn) v(xdut.xcore.tia_sig) v(xdut.xcore.tia_ref) v(xdut.xcore.fol_sig) v(xdut.xcore.fil_ref) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
    .include margins.inc
  end
end
.endc
.end
