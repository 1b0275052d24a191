* MALIFT model fixture: the Verilog-A model behind the transistor fixture's gain pin,
* photodiode and load, with the card malift_fit that the model bench fitted
.include signal.inc
ndut iin vgain outp outn 0 malift_fit
