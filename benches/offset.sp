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
  op
  .include settle_chain.inc
end
if settled = 1
  let vos_light = v(outp) - v(outn)
  set vos_light_s = "$&vos_light"
  * the lit operating point must hold in a short transient from it
  * 100 ns at a 5 ns step gave the same drift as 300 ns at 0.1 ns at tt (under 1e-5 mV) in a third of the time
  tran 5n 100n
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
