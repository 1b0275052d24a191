* MALIFT testbench fixture: supply, bias, gain pin, photodiode, ADC load
.include ../design/malift.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
vgain_src vgain_drive 0 {gain*vdd}
rgain vgain_drive vgain 10k
cload outp outn 200f

* photodiode: current from the cathode bias into iin, with its capacitance
ipd 0 iin dc {idark} ac 1 sin({idark} 0 200meg)
cpd iin 0 {cpd}

* Operating point by source stepping alone (noopiter gminsteps=-1): on the chain with the
* drawn TIA, plain Newton fails and dynamic gmin stepping then takes 2.5 s an operating
* point on average; source stepping reaches the same point (within 1e-8 V) in 1.4 s
* (four corners, both gains, one mismatch sample; design notes, CI time)
.options method=gear reltol=1e-4 noopiter gminsteps=-1
