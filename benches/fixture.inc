* MALIFT testbench fixture: supply, bias, gain pin, photodiode, ADC load
.include ../design/malift.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
.include signal.inc

* Source stepping alone for every operating point. Plain Newton fails on the chain with
* the drawn TIA, and dynamic gmin stepping reaches the same point in about twice the time.
.options method=gear reltol=1e-4 noopiter gminsteps=-1
