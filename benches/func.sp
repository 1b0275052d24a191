MALIFT func: 80 uApp 200 MHz photocurrent, output swing
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

.control
set num_threads=1
op
.include settle_chain.inc
if settled = 1
  let idk = @ipd[dc]
  let iavg = idk + 40u
  alter @ipd[dc] = iavg
  alter @ipd[sin] = [ $&iavg 40u 200meg ]
  * the lit operating point that the transient starts from, checked as the dark one
  op
  .include settle_chain.inc
end
if settled = 1
  * 20 ps over 50 ns gave the swing of 5 ps over 60 ns at tt within 0.1 mV in a quarter of the time
  tran 20p 50n 30n
  let vout = v(outp) - v(outn)
  meas tran vmax max vout from=30n to=50n
  meas tran vmin min vout from=30n to=50n
  let vout_pp_mv = 1e3*(vmax - vmin)
  echo "vout_pp_mv = $&vout_pp_mv"
end
.endc
.end
