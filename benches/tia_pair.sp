MALIFT tia_pair alone: upper corner of the signal TIA, 0.4 pF at its input, followers as loads
* the followers are loads here, from their schematic, since only tia_pair is drawn
.include ../build/netlist/follower.spice

xdut iin iin iref iref out_sig out_ref vdd 0 tia_pair
xfol_sig out_sig fol_sig ib_sig vdd 0 follower
xfol_ref out_ref fol_ref ib_ref vdd 0 follower

vdd vdd 0 {vdd}

* steering pair and follower bias at the currents they carry in the chain
isteer_sig 0 iin {isteer}
isteer_ref 0 iref {isteer}
ifol_sig ib_sig 0 {ifol}
ifol_ref ib_ref 0 {ifol}

* photodiode
ipd 0 iin dc {idark} ac 1
cpd iin 0 0.4p

.options method=gear reltol=1e-4

.control
set num_threads=1
op
print v(iin) v(iref) v(out_sig) v(out_ref)
echo "op_out_sig_v = $&v(out_sig)"
let supply_ma = -1000 * vdd#branch
echo "op_supply_ma = $&supply_ma"
ac dec 40 1k 20g
write ac.raw v(out_sig) v(out_ref)
.endc
.end
