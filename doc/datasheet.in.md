# MALIFT datasheet

MALIFT is a linear variable-gain transimpedance front end in IHP SG13G2 for the ADC of an optical receiver with electronic dispersion compensation. It turns the photodiode current into a differential voltage of up to 500 mVpp into a 200 fF ADC load, with a transimpedance that the analog pin vgain sets from about 55 dBOhm to about 82 dBOhm. Every stage is linear and the gain is set by source degeneration, so the intersymbol interference reaches the equalizer behind the ADC without compression.

The input stage is a transconductance-peaking TIA after "Linear Analog Front-End Circuits for Fiber-Optic Communication Systems" (H.-M. Bae, University of Illinois, 2004), section 2.2, with an identical replica and a dummy input capacitance on the reference side. Two source-degenerated VGA stages and an NMOS output buffer follow. An offset loop integrates the output offset on 20 pF and steers a PMOS pair between the two TIA inputs, which removes the average photocurrent and the offset without a trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | input | Photodiode anode. The photocurrent flows into the pin, which sits at 0.51 to 0.59 V. |
| vgain | analog input | Gain control, driven through 10 kOhm. vdd gives maximum gain and 0 V minimum gain. The pin draws no DC current. |
| ibias | input | 50 uA sourced into the pin. |
| outp, outn | output | Differential output into 200 fF. The common mode is 0.23 to 0.51 V over the corners. |
| vdd, vss | supply | 1.08 to 1.32 V, ground. |

The input level and output common mode are the operating points of the model bench at maximum gain, kept as vin and vcm in the model cards below.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V, sg13_lv devices only |
| Temperature | -20 to 85 C |
| Photodiode capacitance | 0.4 pF; stable up to 1 pF |
| Photodiode dark current | 1 nA at -20 C, 10 nA at 27 C, 200 nA at 85 C |
| Photocurrent | 80 to 630 uApp on an average of half the peak-to-peak value |
| Load | 200 fF differential |
| Bias | 50 uA |

The locked corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, slow passives), ss_cold (ss, 1.08 V, -20 C, slow passives) and ff_cold (ff, 1.32 V, -20 C, fast passives). The crossings add slow transistors at 85 C and 1.08 V with typical and with fast passives, fast transistors at 85 C and 1.08 V with fast and with slow passives, and fast transistors at -20 C and 1.32 V with slow passives.

## Block diagram

```
             +---------+ tia_sig +----------+                          +-------+   +-------+   +--------+
  iin ------>| tia     |-------->| follower |------------------------->| vga   |-->| vga   |-->| out    |--> outp
  (PD anode) | signal  |         |  (PMOS)  |                          | stage |   | stage |   | buffer |--> outn
             |         | tia_ref +----------+   +------------+         |   1   |-->|   2   |-->| (NMOS) |
  0.4 pF --->| replica |-------->| follower |-->| ref_filter |-------->|       |   |       |   +--------+
  (dummy)    +---------+         +----------+   +------------+         +-------+   +-------+       |
                ^    ^                                                    ^ vgain     ^ vgain      |
                |    |       +-----------+  ctrl  +-----------+                                    |
                +----+-------| offset_gm |<-------| error_amp |<-----------------------------------+
                             |  (PMOS)   |        |  + C_int  |  senses outp, outn
                             |  cm servo |<-- replica VGA1 source level (sref)
                             +-----------+        +-----------+
  ibias --> bias: mirrors for every block
```

## Results at the locked corners

The tables and curves below come from the closing sign-off runs of 2026-12-21, `make test` inside `bash .ci/run` on a clean clone with two cores. Every transistor figure comes from ngspice with the drawn and extracted TIA pair in the chain and every other block as a schematic with estimated wire loads. The model rows compare the Verilog-A model, fitted at each corner, with those runs.

{{ table malift }}

## Results at the crossings of the ranges

{{ table crossings }}

## Drawn TIA pair

{{ table tia_pair }}

{{ layout }}

## Transimpedance

{{ figure transimpedance }}

{{ figure gain_law }}

The gain law is steepest between 0.6 and 0.8 V, about 100 dB/V at tt, so noise on vgain's source must be kept low there. Stage 2 turns on later than stage 1 because its source sits about 50 mV higher.

{{ figure bandwidth }}

## Noise

{{ figure noise }}

## Linearity

{{ figure hd3 }}

{{ figure sndr }}

SNDR is taken at 500 mVpp of output for each input level, with vgain set by the model's own gain law. The distortion comes from the model's noiseless 200 MHz transient, counting harmonics up to 1 GHz. ngspice's transient has no noise, so the noise term is an estimate from .noise, the model's output noise integrated from 10 kHz to 1 GHz.

## Output offset

{{ figure offset }}

## Verilog-A model

model/malift.va holds the gain law against vgain, the two pairs of upper poles that move with the degeneration, the offset loop's lower corner, a cubic at the input and one at the output, and an input noise current with a flicker corner and a rise at high frequency, plus an output noise voltage. `make model` compiles it with OpenVAF into build/model/malift.osdi. In ngspice it loads with `pre_osdi build/model/malift.osdi` and is placed as `ndut iin vgain outp outn vss malift_fit`. The model takes no supply current and has no offset, and its input is a fixed level behind 10 Ohm, so the photodiode capacitance does not move its poles. Each card was fitted to runs at 0.4 pF.

{{ model cards }}
