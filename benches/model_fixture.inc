* MALIFT model fixture: the Verilog-A model in the sources and load of the transistor
* fixture (fixture.inc), so that both are driven and loaded alike. The card malift_fit
* holds the parameters that the model bench fitted at this corner.
vgain_src vgain_drive 0 {gain*vdd}
rgain vgain_drive vgain 10k
cload outp outn 200f

* photodiode: current from the cathode bias into iin, with its capacitance
ipd 0 iin dc {idark} ac 1 sin({idark} 0 200meg)
cpd iin 0 {cpd}

ndut iin vgain outp outn 0 malift_fit
