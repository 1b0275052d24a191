* SETTLE CHECK OF THE WHOLE CHAIN
* probes of the malift instance xdut, then the shared check
let op_vos_mv = 1e3*(v(outp) - v(outn))
let op_vdd = v(vdd)
let op_ctrl_v = v(xdut.ctrl)
let op_cm_v = v(xdut.cm)
.include settle.inc
