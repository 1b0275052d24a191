* gain pin through its source resistance, ADC load
vgain_src vgain_drive 0 {gain*vdd}
rgain vgain_drive vgain 10k
cload outp outn 200f

* photodiode: current from the cathode bias into iin, with its capacitance
ipd 0 iin dc {idark} ac 1 sin({idark} 0 200meg)
cpd iin 0 {cpd}
