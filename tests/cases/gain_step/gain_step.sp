* gain step stand-in for tests/test_gain_step.py; the tests run it with ngspice and read the gain_step.raw and gain_step.txt it writes

* TRANSIMPEDANCE 1 KOHM PER VOLT ON G, STEPPED FROM 1 TO 3 KOHM WITH 200 NS
vstep drive 0 pulse(1 3 45n 10n 10n 1 2)
rg drive g 1k
cg g 0 200p

* LEVEL, A 20 MV STEP THROUGH A 2 US HIGH PASS
vlevel level_drive 0 pulse(0 20m 45n 10n 10n 1 2)
clevel level_drive level 2n
rlevel level 0 1k

* PROBE AND OUTPUT
iprobe 0 in pwl(0 0 1 0)
rin in 0 1
vprobe probe 0 pwl(0 0 1 0)
bout outp cm v = 1000*v(g)*v(in) + v(level)
vcm cm 0 0.6
vout outn cm 0

.control
set num_threads=1
set tone_amplitude = 1u
set tone_frequency = 100meg
set tone_points = 8
set burst_periods = 2
set burst_count = 58
set burst_spacing_ns = 30
set burst_spread = 1.06
set edge_at = 45n

* BURST SCHEDULE, AS IN BENCHES/GAIN_STEP.SP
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

let edge_ns = 1e9*$edge_at
echo "edge_ns $&edge_ns" > gain_step.txt
echo "frequency $tone_frequency" >> gain_step.txt
echo "burst_periods $burst_periods" >> gain_step.txt
echo "starts_ns $&burst_start_ns" >> gain_step.txt

tran 0.5n $record_stop 0 100n
write gain_step.raw v(outp) v(outn) v(probe)
.endc
.end
