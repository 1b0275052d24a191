# MALIFT

MALIFT is a linear variable-gain transimpedance front end in IHP SG13G2 for the ADC of an optical receiver with electronic dispersion compensation. It turns photodiode current into a differential voltage of up to 500 mVpp into a 200 fF ADC load, with a transimpedance set by an analog gain pin from about 55 dBOhm to about 78 dBOhm. The equalizer behind the ADC needs the intersymbol interference kept linear, so every stage is a linear circuit and the gain is varied by degeneration, not by clipping.

The input stage is a transconductance-peaking TIA after "Linear Analog Front-End Circuits for Fiber-Optic Communication Systems" (H.-M. Bae, University of Illinois, 2004), section 2.2: a common-source shunt-feedback amplifier whose input transconductance is split in two, one half driven by a parallel common-source path with an active-inductor load. That path adds in phase with the direct half and places a left half-plane zero, which extends the bandwidth without raising the noise of the feedback resistor. An identical replica TIA with a dummy input capacitance gives the reference side.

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

An error amplifier integrates the output offset on 20 pF and steers the tail of a PMOS pair between the two TIA inputs, which removes the average photocurrent. A slow common-mode servo sets that tail so that the replica side's VGA stage 1 source sits at 0.24 V, which holds the DC levels of the whole chain over light, corner and temperature.

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | Photodiode anode; photocurrent flows into the pin |
| vgain | analog input | Gain control through 10 kOhm: vdd for maximum gain, 0 V for minimum |
| ibias | input | 50 uA sourced into the pin |
| outp, outn | output | Differential output into 200 fF |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

## Results

Figures from the sign-off run `signoff run signoff/malift.toml` of 2026-12-20 on the schematic netlists (no layout is extracted yet), worst over the corners tt, ss_hot, ss_cold and ff_cold; the corner and condition of each worst figure are given. The last two rows come from `signoff run signoff/crossings.toml` of the same day.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Transimpedance, minimum gain | at most 58 dBOhm | 57.33 dBOhm | ss_cold (tt 54.30) | met |
| Transimpedance, maximum gain | at least 76 dBOhm | 78.15 dBOhm | ss_hot (tt 78.23) | met |
| Lower -3 dB corner | at most 200 kHz | 60.6 kHz | ff_cold, maximum gain | met |
| Upper -3 dB corner, 0.4 pF | at least 1.0 GHz | 1.012 GHz | ss_cold, maximum gain | met |
| Peaking, 0.4 pF and 1 pF | at most 1 dB | 0.90 dB | ss_cold, maximum gain, 0.4 pF | met |
| HD3, 200 MHz, 500 mVpp | at most -30 dBc | -30.4 dBc | ff_cold, minimum gain | met |
| Input-referred noise to 1 GHz | at most 0.45 uA | 0.495 uA | ss_hot (tt 0.472) | unmet, listed |
| Output offset, 20 samples per corner and gain | at most 15 mV | 10.1 mV | ss_hot, maximum gain, sample 6 | met |
| Power | at most 45 mW | 36.8 mW | tt | met |
| Output swing, 80 uApp at 200 MHz, maximum gain | at least 400 mV | 589 mV at tt, 582 mV worst | ff_cold | met |
| TIA loop phase margin, 0.4 pF and 1 pF | at least 45 deg | 68.8 deg | ss_cold, 0.4 pF, full light | met |
| Offset loop phase margin | at least 45 deg | 72.6 deg | ff_cold, maximum gain | met |
| Common-mode servo phase margin | at least 45 deg | 84.3 deg | ff_cold, minimum gain | met |
| Model against transistors | at most 0.5 dB | not measured | | model not built, listed |
| SNDR from the model (stretch) | at least 21.6 dB | not measured | | model not built |
| Maximum gain, ss, 85 C, 1.08 V, typical or low resistors | at least 76 dBOhm | 75.65 dBOhm | low resistors (77.25 typical) | unmet, listed |
| Offset, ff, 85 C, 1.08 V, dark and at the light for 500 mVpp | at most 15 mV | 2.7 mV | minimum gain | met |

The verdict of both runs is SIGNOFF OPEN: everything that fails is on the pending list, which `make test` prints. Each open item and its reason is in `signoff/pending`. The design review table and the design notes, both in doc/, hold the runs behind each figure and the attempts on the unmet rows.

## Build and test

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, GNU make, Python 3 with venv, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every figure against the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list, `signoff/pending`.

Set up and run everything, as CI does:

    bash .ci/run

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

`make` alone netlists the xschem cells into `build/netlist/` and builds the project's Python environment in `build/venv` (numpy, spicelib and pytest from `requirements.txt`). The measurement posts of every signoff configuration call `build/venv/bin/python` directly, so nothing has to be activated or put on PATH, in a new shell either. One bench at one corner, while designing:

    signoff sim signoff/malift.toml ac --corner tt

## Repository

| Path | Contents |
|---|---|
| design/cells/ | Leaf cells as xschem schematics and symbols |
| design/malift.spice | Hand-written top level with estimated wire loads |
| benches/ | ngspice testbenches, one per analysis, and their shared fixture |
| measure/ | Band edges, HD3, noise integration, offset and loop gain from the raw files |
| tests/ | pytest tests of the measurement code and of the settle check |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Design review table and design notes |
