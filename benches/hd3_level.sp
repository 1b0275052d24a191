MALIFT hd3_level: 200 MHz tone of a set input level, gain pin searched for 500 mVpp
.param gain=1 cpd=0.4e-12 ipp=200u
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

* carries the input level into the control block
vlevel level 0 {ipp}

.control
set num_threads=1
op
.include settle_chain.inc
if settled = 1
  * a named probe stops the default save of every node, so all is saved too
  save all
  .include margins_save.inc

  let level = @vlevel[dc]
  set tone_input = "$&level"
  set tone_swing = 0.5
  set tone_step = 20p
  set tone_stop = 50n
  set tone_start = 5n
  set tone_periods = 8
  .include tone.inc

  if $tone_state > 0
    echo "pin_v = $tone_pin"
    write hd3.raw v(outp) v(outn)
  end
  if $tone_state = 2
    echo "swing short at the maximum pin: no HD3 figure is printed"
  end
  if $tone_state = 3
    echo "swing over at the minimum pin: no HD3 figure is printed"
  end
  if $tone_state = 1
    .include margins.inc
    * output noise at the same pin and light, for SNDR
    noise v(outp,outn) ipd dec 40 10k 1g 1
    * the spectrum is the plot before the integrated one, and its number depends on the plots made so far
    setplot previous
    write noise.raw onoise_spectrum
  end
end
.endc
.end
