MALIFT dc_loop: loop gain of the offset loop, broken at the integrator output
.param cpd=0.4e-12
.include fixture.inc
xdut iin iin loop_p loop_n cm cm vgain ibias outp outn vdd 0 malift_core
vloop loop_p loop_n dc 0 ac 1
iloop 0 loop_p dc 0 ac 0
.nodeset v(loop_p)=0.25

.control
set num_threads=1
op
let op_vos_mv = 1e3*(v(outp) - v(outn))
let op_vdd = v(vdd)
let op_ctrl_v = v(loop_p)
let op_cm_v = v(cm)
.include settle.inc
if settled = 1
  * the photodiode must not inject during the loop runs
  alter @ipd[acmag] = 0
  ac dec 20 1 1g
  write loop_v.raw frequency v(loop_p) v(loop_n) i(vloop)
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 20 1 1g
  write loop_i.raw frequency v(loop_p) v(loop_n) i(vloop)
end
.endc
.end
