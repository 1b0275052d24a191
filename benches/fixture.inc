* MALIFT testbench fixture: supply, bias, gain pin, photodiode, ADC load
.include ../design/malift.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
.include signal.inc

* Gmin stepping, then source stepping, for every operating point. Plain Newton fails on the
* chain with the drawn TIA. Source stepping alone was faster but failed with the gain
* controller at ss_cold (tia_stab) and in one tt mismatch sample, and left the loops railed.
.options method=gear reltol=1e-4 noopiter
