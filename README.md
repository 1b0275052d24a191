# MALIFT

MALIFT is a linear variable-gain transimpedance front end in IHP SG13G2 for the ADC of an optical receiver with electronic dispersion compensation. It turns photodiode current into a differential voltage of up to 500 mVpp into a 200 fF ADC load, with a transimpedance set by an analog gain pin from about 55 dBOhm to about 82 dBOhm. The equalizer behind the ADC needs the intersymbol interference kept linear, so every stage is a linear circuit and the gain is varied by degeneration, not by clipping.

The input stage is a transconductance-peaking TIA after "Linear Analog Front-End Circuits for Fiber-Optic Communication Systems" (H.-M. Bae, University of Illinois, 2004), section 2.2: a common-source shunt-feedback amplifier whose input transconductance is split in two, one half driven by a parallel common-source path with an active-inductor load. That path adds in phase with the direct half and places a left half-plane zero, which extends the bandwidth without raising the noise of the feedback resistor. An identical replica TIA with a dummy input capacitance gives the reference side.

```
             +---------+ tia_sig +----------+                          +-------+   +-------+   +--------+
  iin ------>| tia     |-------->| follower |------------------------->| vga   |-->| vga   |-->| out    |--> outp
  (PD anode) | signal  |         |  (PMOS)  |                          | stage |   | stage |   | buffer |--> outn
             |         | tia_ref +----------+   +------------+         |   1   |-->|   2   |-->| (NMOS) |
  0.4 pF --->| replica |-------->| follower |-->| ref_filter |-------->|       |   |       |   +--------+
  (dummy)    +---------+         +----------+   +------------+         +-------+   +-------+       |
                ^    ^                                                    ^ ictl1     ^ ictl2      |
                |    |       +-----------+  ctrl  +-----------+                                    |
                +----+-------| offset_gm |<-------| error_amp |<-----------------------------------+
                             |  (PMOS)   |        |  + C_int  |  senses outp, outn
                             |  cm servo |<-- replica VGA1 source level (sref)
                             +-----------+        +-----------+
  vgain --> gain_ctrl: pin / 3 against two thresholds of vdd, control currents ictl1, ictl2
  ibias --> bias: mirrors for every block
```

Each VGA stage is a resistor-loaded NMOS pair with an rppd source resistor, split in two, and a triode NMOS beside it. The triode device's gate is not on the pin. It is held at the pair's source midpoint plus the Vgs of a replica diode of the same length (the process-insensitive gain control of the dissertation's section 4.4), which a control current from the gain controller sets, and a capacitor bootstraps it to the midpoint at signal frequencies, so neither the threshold nor the signal moves the degeneration. The gain controller divides the pin by 3 and compares it with two taps of a ladder across vdd in weak-inversion pairs, so the law reads the pin as a fraction of vdd and each stage's control current grows exponentially below its threshold. Stage 2 takes its gain over the lower part of the pin range, stage 1 over the upper part. PMOS bleeders carry the part of each stage's tail current that the loads do not, and a cross-coupled PMOS pair beside them adds shunt peaking above about 0.5 GHz. In stage 2 that pair runs at 40 to 60% of its current near minimum gain, where the source degeneration already gives the band, and a copy of the replica diode restores it as the gain device begins to conduct. With slow transistors and high passives that keeps the chain's peaking under 1 dB at both gain extremes up to 1.32 V, while between the extremes it still reaches 2.2 dB there (listed).

An error amplifier integrates the output offset on 20 pF and steers the tail of a PMOS pair between the two TIA inputs, which removes the average photocurrent. A slow common-mode servo sets that tail so that the replica side's VGA stage 1 source sits at 0.24 V, which holds the DC levels of the whole chain over light, corner and temperature.

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | Photodiode anode; photocurrent flows into the pin |
| vgain | analog input | Gain control through 10 kOhm, read as a fraction of vdd: vdd for maximum gain, 0 V for minimum. Draws vgain/1.8 MOhm at tt |
| ibias | input | 50 uA sourced into the pin |
| outp, outn | output | Differential output into 200 fF |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

## Results

The [datasheet](doc/datasheet.md) holds the full results by corner, the pins and operating conditions, the gain law against the pin, the curves and the model's parameters at each corner. The short table below gives figures from the closing sign-off runs of 2026-12-24 (`make test` inside `bash .ci/run` on a clean clone of a18536d, on the 8-core machine, 15 min 4 s with `make levels` running beside it), worst over the corners tt, ss_hot, ss_cold and ff_cold, with the drawn and extracted TIA pair in the chain and every other cell as a schematic; the corner and condition of each worst figure are given. Every HD3 figure is taken with the output at 500 to 505 mVpp. The model's rows compare the Verilog-A model, fitted at each corner, with those transistor runs. The crossing rows come from `signoff run signoff/crossings.toml`, which holds a selection of the crossings of the specification's ranges that no locked corner covers, not all of them, sf and fs among them, also with the drawn TIA.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transimpedance, minimum gain | at most 58 dBOhm | 57.75 dBOhm | ss_hot (tt 54.59) | met |
| Transimpedance, maximum gain | at least 76 dBOhm | 80.45 dBOhm | ss_hot (tt 80.73) | met |
| Lower -3 dB corner | at most 200 kHz | 30.7 kHz | ff_cold, maximum gain | met |
| Upper -3 dB corner, 0.4 pF, gain extremes | at least 1.0 GHz | 1.034 GHz | ss_hot, maximum gain | met |
| Upper -3 dB corner, 0.4 pF, 13 pin voltages | at least 1.0 GHz | 0.955 GHz | ss_hot, 0.33 vdd | unmet, listed |
| Peaking over the whole response, gain extremes, 0.4 pF and 1 pF | at most 1 dB | 0.21 dB | ss_hot, maximum gain, 0.4 pF | met |
| Peaking, 13 pin voltages with 0.4 pF, 5 with 1 pF | at most 1 dB | 1.001 dB | ss_cold, 0.33 vdd, 0.4 pF | unmet, listed |
| HD3, 200 MHz, 500 mVpp, gain extremes | at most -30 dBc | -32.69 dBc | ss_cold, minimum gain | met |
| HD3, 500 mVpp, 630 and 200 uApp, pin found on the transistors | at most -30 dBc | -34.16 dBc | ss_cold, 630 uApp | met |
| Input-referred noise to 1 GHz | at most 0.45 uA | 0.410 uA | ss_hot | met |
| Output offset, 20 samples per corner and gain | at most 15 mV | 8.74 mV | ss_hot, maximum gain, sample 10 | met |
| Power | at most 45 mW | 35.2 mW | tt | met |
| Output swing, 80 uApp at 200 MHz, maximum gain | at least 400 mV | 778 mV at tt, 744 mV worst | ss_hot | met |
| TIA loop phase margin, 0.4 pF and 1 pF | at least 45 deg | 75.6 deg | ss_cold, 0.4 pF | met |
| Offset loop phase margin | at least 45 deg | 88.8 deg | ss_cold, minimum gain | met |
| Common-mode servo phase margin | at least 45 deg | 84.0 deg | ss_cold, minimum gain | met |
| Model against transistors, maximum gain | at most 0.5 dB | 0.30 dB | ss_cold (tt 0.26) | met |
| SNDR at 500 mVpp, 80 to 630 uApp, from the model (stretch) | at least 21.6 dB | 35.00 dB | ss_hot, 630 uApp | met |
| SNDR at 500 mVpp, 80 to 630 uApp, on the transistors (`make levels`, no row) | 21.6 dB | 27.92 dB | ss_hot, 630 uApp | above |
| Drawn TIA pair alone, upper corner, 0.4 pF, followers as loads | at least 2.3 GHz | 2.40 GHz | ss_hot | met; DRC clean, LVS match (`signoff/tia_pair.toml`) |
| Crossings: transimpedance, minimum / maximum gain | at most 58 / at least 76 dBOhm | 56.45 / 76.49 | ss, -20 C, 1.32 V, high passives / ff_hot | met |
| Crossings: upper -3 dB corner, 0.4 pF | at least 1.0 GHz | 0.904 GHz | ss, 85 C, 1.08 V, low resistors, maximum gain; the crossing sweep in the design notes also finds it under 1.0 GHz at maximum gain with fast transistors and low passives at 1.08 V and at 1.14 V below 85 C, fs with typical passives at 1.08 V below 85 C, ss with typical passives at 1.08 V, and with low passives ss up to 1.26 V, tt up to 1.2 V, fs up to 1.32 V and sf up to 1.14 V | unmet, listed |
| Crossings: peaking, gain extremes, 0.4 pF and 1 pF | at most 1 dB | 0.78 dB | ss, -20 C, 1.32 V, high passives, maximum gain, 0.4 pF | met |
| Crossings: peaking, 13 pin voltages, 0.4 pF, high passives above 1.08 V | at most 1 dB | 2.16 dB | ss, -20 C, 1.32 V, high passives, 0.42 vdd | unmet, listed |
| Crossings: HD3 at ff, -20 C, 1.32 V, high resistors | at most -30 dBc | -34.12 dBc | minimum gain | met |
| Crossings: HD3 at sf and fs, 1.08 V | at most -30 dBc | -30.61 dBc | sf, -20 C, minimum gain | met |
| Crossings: offset at ff, 85 C, 1.08 V, dark and lit | at most 15 mV | 3.4 mV | minimum gain | met |

The transistor SNDR row is printed by `make levels` (doc/levels.md) and judged by no row; the model's SNDR row is the specification's stretch row, and the model holds no even-order term, so it reads about 7 dB above the transistors at 630 uApp. The pin-step settling of `make gain_step` (doc/gain_step.md) is in the datasheet.

signoff's own table calls these figures "on the schematic", because every cell but tia_pair is a schematic; the TIA in them is the extracted layout. The chain's run ends SIGNOFF OPEN: every row that fails there is on the pending list, and its planted fault is caught (VGA stage 1's triode gain device with its gate on the source midpoint instead of its control node, which the maximum-gain transimpedance row catches at 66.9 to 69.5 dBOhm over the four corners). The crossings' run ends SIGNOFF OPEN as well. The drawn TIA pair's own run ends SIGNOFF PASS, with its two planted faults caught (a replica feedback resistor wired to the signal side, caught by LVS, and a peaking path with one inversion, caught by its row). Each open item and its reason is in `signoff/pending`, which `make test` prints. The design review table and the design notes, both in doc/, hold the runs behind each figure and the attempts on the unmet rows.

![Drawn TIA pair](doc/tia_pair_layout.png)

The drawn TIA pair (about 180 by 121 um): the signal TIA on the left and the replica as its mirror image. The direct and driven halves of each amplifier are interleaved in units, and the two amplifiers share one row across the axis with a dummy at each end of it. The resistors sit above the rows and the capacitors on top. `make picture` redraws the picture from the built GDS.

## Build and test

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, OpenVAF, KLayout's Python module (in `/opt/eda/bin/python`), GNU make, Python 3 with venv, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every figure against the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list, `signoff/pending`.

Set up and run everything, as CI does:

    bash .ci/run

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

`make` alone netlists the xschem cells into `build/netlist/`, draws the TIA pair with Magic into `build/gds/tia_pair.gds`, compiles the Verilog-A model with OpenVAF into `build/model/malift.osdi`, and builds the project's Python environment in `build/venv` (numpy, scipy, spicelib, matplotlib and pytest from `requirements.txt`). The measurement posts of every signoff configuration call `build/venv/bin/python` directly, so nothing has to be activated or put on PATH, in a new shell either. One bench at one corner, while designing:

    signoff sim signoff/malift.toml ac --corner tt

Two longer sweeps stay out of CI and record their figures, failures too: `make levels` runs the HD3, HD2 and SNDR tones at six input levels from 80 to 630 uApp at every locked corner, with the pin found on the transistors, into doc/levels.md (about 21 minutes on two cores), and `make gain_step` runs the gain pin's current and its step response at tt and ss_cold into doc/gain_step.md (about 5 minutes). After `make test`, `make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ from the sign-off runs in `build/signoff` and those two notes, and `make picture` redraws the layout picture.

## Repository

| Path | Contents |
|---|---|
| design/cells/ | Leaf cells as xschem schematics and symbols |
| design/malift.spice | Hand-written top level with estimated wire loads |
| layout/ | Magic Tcl script that draws the TIA pair, the GDS fix-up for the kit's resistor markers, and the layout picture's script |
| benches/ | ngspice testbenches, one per analysis, and their shared fixture |
| measure/ | Band edges, HD3, noise integration, offset and loop gain from the raw files |
| model/ | Verilog-A model, its fit to the transistor runs, the SNDR arithmetic and the model bench |
| tests/ | pytest tests of the measurement code and of the settle check, and the planted faults |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet and its generator, design review table and design notes |
