MALIFT gain_step: pin current, and settling of transimpedance and output level after a pin step from gain*vdd to vdd/2
.param gain=0 cpd=0.4e-12
.include fixture.inc
xdut iin vgain ibias outp outn vdd 0 malift
.nodeset v(xdut.ctrl)=0.25

* probe bursts, written by the control section; vprobe is the same waveform in volts
iprobe 0 iin pwl(0 0 1 0)
vprobe probe 0 pwl(0 0 1 0)

.control
set num_threads=1

* PIN CURRENT AT 0, VDD/2 AND VDD
let pin_start = @vgain_src[dc]
set pin_start = "$&pin_start"
foreach percent 0 50 100
  let pin_volts = $percent/100*@vdd[dc]
  alter @vgain_src[dc] = pin_volts
  op
  .include settle_chain.inc
  if settled = 1
    let pin_ua = -1e6*i(vgain_src)
    set pin_ua_$percent = "$&pin_ua"
  end
end
if $?pin_ua_0
  echo "pin_current_0pct_ua = $pin_ua_0"
end
if $?pin_ua_50
  echo "pin_current_50pct_ua = $pin_ua_50"
end
if $?pin_ua_100
  echo "pin_current_100pct_ua = $pin_ua_100"
end

* STEP SETTINGS
* 1 uA peak of probe tone gives 22 mVpp at maximum gain at tt and 30 mVpp at ss_cold.
* Each burst is two tone periods of a sine drawn with 8 points a period, and the second
* period is read. The bursts start 30 ns apart and spread by 6% each, so 99 bursts
* reach 150 us. The output level returns with the offset loop (16 us at vdd/2 and tt,
* from the band bench's 9.8 kHz lower corner), and the record must hold at least
* twice its settling time.
set tone_amplitude = 1u
set tone_frequency = 100meg
set tone_points = 8
set burst_periods = 2
set burst_count = 99
set burst_spacing_ns = 30
set burst_spread = 1.06
set edge_at = 45n
set edge_time = 10n
set gap_step = 500n

* LIT START POINT
* The photocurrent's average rises by the probe's peak, so the light never goes negative.
let lit = @ipd[dc] + $tone_amplitude
alter @ipd[dc] = lit
alter @ipd[sin] = [ $&lit 0 200meg ]
alter @vgain_src[dc] = $pin_start
op
.include settle_chain.inc

if settled = 1
  set start_vos_mv = "$&op_vos_mv"
  set start_ctrl_v = "$&op_ctrl_v"

  * BURST SCHEDULE
  * Burst b starts at 10 ns + spacing*(spread^b - 1)/(spread - 1), rounded to whole
  * nanoseconds so that echo's six digits hold it exactly. The PWL list holds time and
  * value in turn, and every burst begins and ends on a zero of the tone.
  let burst_index = vector($burst_count)
  let burst_start_ns = floor(10.5 + $burst_spacing_ns*($burst_spread^burst_index - 1)/($burst_spread - 1))
  let burst_points = $burst_periods*$tone_points + 1
  let tone_step = 1/($tone_frequency*$tone_points)
  let entry = vector(2*$burst_count*burst_points)
  let point = floor(entry/2)
  let is_value = entry - 2*point
  let burst = floor(point/burst_points)
  let within = point - burst*burst_points
  let point_start_ns = floor(10.5 + $burst_spacing_ns*($burst_spread^burst - 1)/($burst_spread - 1))
  let point_time = 1n*point_start_ns + within*tone_step
  let point_value = $tone_amplitude*sin(2*pi*within/$tone_points)
  let probe_list = is_value*point_value + (1 - is_value)*point_time
  alter @iprobe[pwl] = probe_list
  alter @vprobe[pwl] = probe_list

  let last_end = 1n*burst_start_ns[$burst_count - 1] + (burst_points - 1)*tone_step
  let record_stop = last_end + 20n
  set record_stop = "$&record_stop"

  * PIN STEP
  let pin_end = 0.5*@vdd[dc]
  alter @vgain_src[pulse] = [ $pin_start $&pin_end $edge_at $edge_time $edge_time 1 2 ]

  let edge_ns = 1e9*$edge_at
  echo "edge_ns $&edge_ns" > gain_step.txt
  echo "frequency $tone_frequency" >> gain_step.txt
  echo "burst_periods $burst_periods" >> gain_step.txt
  echo "starts_ns $&burst_start_ns" >> gain_step.txt

  * TRANSIENT
  * The PWL points hold the step to 1.25 ns inside the bursts. Between them only the
  * slow return of the output level is left, so the step may grow to gap_step.
  save v(outp) v(outn) v(probe) v(vgain) v(xdut.xcore.ictl1) v(xdut.xcore.ictl2) v(xdut.ctrl)
  tran 0.5n $record_stop 0 $gap_step

  * The transient solves its own starting point. Where source stepping fails it falls
  * back to a pseudo-transient that can land on a railed loop, so it must match the op.
  let start_vos_mv = 1e3*(v(outp)[0] - v(outn)[0])
  let start_ctrl_v = v(xdut.ctrl)[0]
  let start_error = abs(start_vos_mv - $start_vos_mv) + 1e3*abs(start_ctrl_v - $start_ctrl_v)
  if start_error < 1
    write gain_step.raw v(outp) v(outn) v(probe) v(vgain) v(xdut.xcore.ictl1) v(xdut.xcore.ictl2)
  else
    echo "transient starts away from the checked operating point: no figure is printed"
  end
end
.endc
.end
