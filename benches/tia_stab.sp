MALIFT tia_stab: loop gain of the signal TIA, dark and at full light
* The loop is broken between the amplifier gate (iin) and the far end of Rf
* (fbin). Full light is the average photocurrent for 500 mVpp at minimum gain.
.param gain=0
.include fixture.inc
xdut iin loop_n ctrl ctrl cm cm vgain ibias outp outn vdd 0 malift_core
vloop iin loop_n dc 0 ac 1
iloop 0 iin dc 0 ac 0
.nodeset v(ctrl)=0.25

.control
set num_threads=1
op
let op_vos_mv = 1e3*(v(outp) - v(outn))
let op_vdd = v(vdd)
let op_ctrl_v = v(ctrl)
let op_cm_v = v(cm)
.include settle.inc
if settled = 1
  ac lin 1 100meg 100meg
  let zt_mid = mag(v(outp) - v(outn))
  let idk = @ipd[dc]
  let iavg = idk + 0.25/zt_mid
  set iavg_full = "$&iavg"
  * the photodiode must not inject during the loop runs
  alter @ipd[acmag] = 0
  alter @vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 20 1meg 100g
  write loop_dark_v.raw frequency v(iin) v(loop_n) i(vloop)
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 20 1meg 100g
  write loop_dark_i.raw frequency v(iin) v(loop_n) i(vloop)
  alter @ipd[dc] = $iavg_full
  alter @vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 20 1meg 100g
  write loop_light_v.raw frequency v(iin) v(loop_n) i(vloop)
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 20 1meg 100g
  write loop_light_i.raw frequency v(iin) v(loop_n) i(vloop)
end
.endc
.end
