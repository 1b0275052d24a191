* SETTLE CHECK
* A failed operating point falls back to a transient and leaves the loops railed,
* so every figure below is gated on a settled offset loop and servo. The deck
* sets op_vos_mv, op_vdd, op_ctrl_v and op_cm_v from its own probes first;
* settle_chain.inc does that for the malift instance after an op.
echo "op_vos_mv = $&op_vos_mv"
echo "op_ctrl_v = $&op_ctrl_v"
echo "op_cm_v = $&op_cm_v"
let settled = 1
if abs(op_vos_mv) > 50
  let settled = 0
end
if op_ctrl_v < 0.05 | op_ctrl_v > op_vdd - 0.05
  let settled = 0
end
if op_cm_v < 0.05 | op_cm_v > op_vdd - 0.05
  let settled = 0
end
if settled = 0
  echo "unsettled operating point: no figure is printed"
end
