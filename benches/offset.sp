MALIFT offset: output offset after cancellation, dark and at the average light for 500 mVpp
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

.control
set num_threads=1
op
.include settle_chain.inc
if settled = 1
  let vos_dark = v(outp) - v(outn)
  set vos_dark_s = "$&vos_dark"
  ac lin 1 100meg 100meg
  let zt_mid = mag(v(outp) - v(outn))
  let idk = @ipd[dc]
  let iavg = idk + 0.25/zt_mid
  alter @ipd[dc] = iavg
  alter @ipd[sin] = [ $&iavg 0 200meg ]
  * The lit operating point is the transient's own starting point, checked as the dark
  * one, and it must hold over the transient. A separate op would solve the same point
  * once more. 100 ns at a 5 ns step gave the drift of 300 ns at 0.1 ns (under 1e-5 mV at tt).
  tran 5n 100n
  let op_vos_mv = 1e3*(v(outp)[0] - v(outn)[0])
  let op_vdd = v(vdd)[0]
  let op_ctrl_v = v(xdut.ctrl)[0]
  let op_cm_v = v(xdut.cm)[0]
  .include settle.inc
end
if settled = 1
  let vos_light = v(outp)[0] - v(outn)[0]
  set vos_light_s = "$&vos_light"
  let vos_end = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  let drift_mv = 1e3*abs(vos_end - $vos_light_s)
  echo "op_drift_mv = $&drift_mv"
  if drift_mv < 1
    echo "dark $vos_dark_s" > offset.txt
    echo "light $vos_light_s" >> offset.txt
  else
    echo "lit operating point drifts in transient: no figure is printed"
  end
end
.endc
.end
