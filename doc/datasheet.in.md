# MALIFT datasheet

MALIFT is a linear variable-gain transimpedance front end in IHP SG13G2 for the ADC of an optical receiver with electronic dispersion compensation. It turns the photodiode current into a differential voltage of up to 500 mVpp into a 200 fF ADC load, with a transimpedance that the analog pin vgain sets from about 55 dBOhm to about 82 dBOhm. Every stage is linear and the gain is set by source degeneration, so the intersymbol interference reaches the equalizer behind the ADC without compression.

The input stage is a transconductance-peaking TIA after "Linear Analog Front-End Circuits for Fiber-Optic Communication Systems" (H.-M. Bae, University of Illinois, 2004), section 2.2, with an identical replica and a dummy input capacitance on the reference side. Two source-degenerated VGA stages and an NMOS output buffer follow. The gain controller reads vgain as a fraction of vdd and sets the gain of each VGA stage through a control current. An offset loop integrates the output offset on 20 pF and steers a PMOS pair between the two TIA inputs, which removes the average photocurrent and the offset without a trim.

## Pins

{{ pins }}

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

### Corners

{{ corners }}

## Block diagram

```
             +---------+ tia_sig +----------+                          +-------+   +-------+   +--------+
  iin ------>| tia     |-------->| follower |------------------------->| vga   |-->| vga   |-->| out    |--> outp
  (PD anode) | signal  |         |  (PMOS)  |                          | stage |   | stage |   | buffer |--> outn
             |         | tia_ref +----------+   +------------+         |   1   |-->|   2   |-->| (NMOS) |
  0.4 pF --->| replica |-------->| follower |-->| ref_filter |-------->|       |   |       |   +--------+
  (dummy)    +---------+         +----------+   +------------+         +-------+   +-------+       |
                ^    ^                                              ictl1 ^     ictl2 ^            |
                |    |                                        +-----------+-----------+-------+    |
                |    |                             vgain ---->| gain_ctrl                     |    |
                |    |                                        | pin / vdd, rhigh divider      |    |
                |    |                                        +-------------------------------+    |
                |    |       +-----------+  ctrl  +-----------+                                    |
                +----+-------| offset_gm |<-------| error_amp |<-----------------------------------+
                             |  (PMOS)   |        |  + C_int  |  senses outp, outn
                             |  cm servo |<-- replica VGA1 source level (sref)
                             +-----------+        +-----------+
  ibias --> bias: mirrors for every block
```

## Results at the locked corners

The tables and curves below come from the closing sign-off runs, `make test` inside `bash .ci/run` on a clean clone of a18536d on the 8-core machine. The date of each run is that of its report. Every transistor figure comes from ngspice with the drawn and extracted TIA pair in the chain and every other block as a schematic with estimated wire loads. The model rows compare the Verilog-A model, fitted at each corner, with those runs.

{{ table malift }}

## Results at the crossings of the ranges

{{ table crossings }}

## Drawn TIA pair

{{ table tia_pair }}

{{ layout }}

## Transimpedance

{{ figure transimpedance }}

The gain controller compares a third of vgain, taken by an rhigh divider, with thresholds divided down from vdd, so the gain follows vgain as a fraction of vdd. It sources a control current into the gate node of each VGA stage's triode gain device. A replica diode of that device and a 0.5 pF bootstrap capacitor hold the gate node on the stage's source midpoint, so the overdrive follows the control current rather than the threshold, and the signal does not modulate it. Stage 2 turns on over the lower part of the pin range, with half its control current at 0.55 vdd, and stage 1 over the upper part, with half at 0.85 vdd. A 90 um switch on the same gate joins 0.43 pF to each source as the gain device turns on, which holds the band between the gain extremes. A cross-coupled PMOS pair beside each stage's bleeders adds shunt peaking above about 0.5 GHz. In stage 2 it runs at 40 to 60% of its current near minimum gain, and a copy of the replica diode restores it as the gain device begins to conduct.

{{ figure gain_law }}

{{ band tables }}

{{ band text }}

{{ figure bandwidth }}

## Noise

{{ figure noise }}

## Linearity

{{ figure hd3 }}

{{ figure sndr }}

SNDR is taken at 500 mVpp of output for each input level in both sources. In the transistor runs of `make levels`, benches/hd3_level.sp searches vgain until the output lies from 500 to 505 mVpp at the lit, settled operating point. HD2 and HD3 come from the last 8 periods of a 50 ns transient, and the noise term from a .noise run at the same pin and light. In the model, vgain is set by the model's own gain law and the distortion comes from its noiseless 200 MHz transient. ngspice's transient has no noise, so the model's noise term is its output noise from .noise. Both count harmonics up to 1 GHz and integrate the noise from 10 kHz to 1 GHz.

{{ levels table }}

## Output offset

{{ figure offset }}

## Gain pin step

The gain moves at the rate at which the control current charges each gate node's 0.5 pF, so it is slowest where that current is small. The pin current below is read from an operating point in the dark. For the settling times the pin steps from 0 V or vdd to vdd/2 in 10 ns, and a 100 MHz probe tone in short bursts gives the transimpedance and the output level over 150 us. A settling time runs from the start of the edge to the last entry into the band around the final value.

{{ gain_step }}

## Verilog-A model

model/malift.va holds the gain law against vgain, the two pairs of upper poles that move with the degeneration, the offset loop's lower corner, a cubic at the input and one at the output, and an input noise current with a flicker corner and a rise at high frequency, plus an output noise voltage. `make model` compiles it with OpenVAF into build/model/malift.osdi. In ngspice it loads with `pre_osdi build/model/malift.osdi` and is placed as `ndut iin vgain outp outn vss malift_fit`. The model takes no supply current and has no offset, and its input is a fixed level behind 10 Ohm, so the photodiode capacitance does not move its poles. Each card was fitted to runs at 0.4 pF.

{{ model cards }}
