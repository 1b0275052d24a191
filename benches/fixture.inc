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

* Source stepping alone for every operating point. Plain Newton fails on the chain with
* the drawn TIA, and dynamic gmin stepping reaches the same point in about twice the time.
.options method=gear reltol=1e-4 noopiter gminsteps=-1
