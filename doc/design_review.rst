Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan, and again after its architecture changed. Each finding below is a case they worked through that broke the plan, with the fix adopted and the run that now covers it. A second reading of the plan and the specification added findings R13 to R16. Rows R17 to R23 are the review cases of the first-cut chain, worked on the landed design. Rows R24 to R27 are the findings of one fresh reviewer who had only the specification and the changed plan of the second round (the error amplifier's two paths, the servo's setpoint relief, the VGA's follower level shift and the longer Rf) and worked it by hand. That review was held after first cuts of those cells had run in simulation, not before, and each of its cases was then checked against the simulated cells.

Figures in rows R1 to R16 come from the sign-off run ``signoff run signoff/malift.toml`` on the schematic of 2026-12-20 (the closing run of the first-cut chain), unless a single-bench command is named; rows R9, R13 and R15 add the figures of the second round. Figures in rows R17 to R27 come from the closing runs of the second round, ``signoff run`` on ``signoff/malift.toml``, ``signoff/crossings.toml`` and ``signoff/tia_pair.toml`` of 2026-12-21, with the drawn and extracted TIA pair in the chain and every other cell as a schematic, unless a single-bench command is named. Single-bench commands run from the project root, for example ``signoff sim signoff/malift.toml light_sweep --corner ss_cold``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - A 50 uA error amplifier puts the offset loop corner at 2.5 to 40 MHz; degenerating it turns tail mismatch into about 100 mV of offset.
     - high
     - A single-stage PMOS-input OTA at 0.1 uA a side in weak inversion, one-tenth mirrors to ctrl (Gm_e about 0.3 uS), C_int 20 pF on ctrl. A DC sweep of the cell alone during design gave 48 to 50 dB of gain over the corners.
     - dc_loop at ff_cold: 88.9 degrees at 4.4 kHz (gain 0), 72.6 degrees at 76 kHz (gain 1). ac at ff_cold: lower corner 4.2 kHz (gain 0) and 60.6 kHz (gain 1). Offset rows in the dark and at the light for 500 mVpp: worst sample 10.1 mV (ss_hot, gain 1).
   * - R2
     - Output-side headroom at ss_cold, 1.08 V, with PMOS VGA pairs, a PMOS buffer and an NMOS follower.
     - high
     - Polarity reversed: light into iin, PMOS followers, NMOS VGA pairs with rppd loads and PMOS bleeders, NMOS buffer.
     - hd3 at ss_cold prints the least Vds of every current source over the tone. Gain 0: TIA 206 mV, follower source 125 mV, VGA1 tails 171 and 245 mV, VGA2 tails 136 and 91 mV, buffer sinks 79 and 111 mV, steering tail 183 mV. Gain 1: every one at least 92 mV. HD3 -34.1 dBc (gain 0) and -36.5 dBc (gain 1). The VGA2 tail and buffer sink fall under the plan's 0.11 V on the peak; the HD3 row still holds.
   * - R3
     - PMOS VGA pairs near fT 13 GHz reach about 1 GHz a stage and 0.6 GHz for the chain at ss_hot.
     - high
     - NMOS pairs. The kit gives about 12 GHz at 5 uA/um, not the 28 to 49 GHz planned, so the stage also uses neutralization (96 fF), a capacitor across the source resistor, and bleeders whose gates are coupled to the opposite output (shunt peaking).
     - ac at ss_hot, gain 1, stage figures of the chain (each stage loaded by the next one and its wires): TIA output 2.49 GHz, follower 2.18 GHz, VGA1 output 1.27 GHz, VGA2 output 1.05 GHz, chain 1.018 GHz.
   * - R4
     - The minimum gain reached 57.7 to 58.2 dBOhm at ss_cold, and 500 mVpp needed about 420 uA of average light at ff_cold.
     - medium
     - Minimum gain centred at 54.3 dBOhm at tt. The VGA bleeders are biased from the output common mode, which narrowed the spread.
     - ac, gain 0: 57.33 dBOhm at ss_cold, 55.56 at ss_hot, 53.13 at ff_cold; light for 500 mVpp 680, 833 and 1102 uApp. At ff_cold the average light (551 uA) is beyond the plan's 450 uA; the light sweep there holds the offset under 15 mV to 700 uA.
   * - R5
     - Offset transconductor noise against headroom: 1.2 kOhm of degeneration does not fit, and a 10:1 tail mirror puts 13.8 pA/rtHz on the signal input.
     - high
     - PMOS steering pair from vdd, 295 Ohm on each side (the 0.5 to 0.9 kOhm of the plan does not fit at ss_cold, where the pair carries 0.78 mA a side), 10 pF from the tail node to vdd, RC-filtered tail gate.
     - light_sweep at ss_cold: least Vsd of the tail 182 mV, signal device 101 mV, replica device 100 mV, offset 0.7 mV at 450 uA. At ff_cold: 386, 277 and 283 mV, 1.2 mV. Noise at ss_hot: the steering pair is 23.7% of the output noise power. The noise row misses (see R9).
   * - R6
     - tia_stab judged a TIA without the steering pair's currents and drain capacitance.
     - low
     - tia_stab runs the whole core with the loop broken between iin and the far end of Rf, dark and at the light for 500 mVpp at minimum gain.
     - tia_stab: ss_cold 71.3 and 68.8 degrees (0.4 pF, dark and light), 80.3 and 78.2 (1 pF); ff_cold 76.6 and 76.5 (0.4 pF), 83.5 and 83.4 (1 pF).
   * - R7
     - A failed operating point silently becomes a transient one, and the benches then print figures of a railed chain.
     - medium
     - Every deck prints outp - outn, ctrl and the servo output from the operating point and prints no figure when they show an unsettled loop. ctrl has a nodeset.
     - tests/test_settle_gate.py applies a deliberate test bug (too few operating-point iterations) to a copy of the project and runs the ac bench at tt: ngspice falls back to a transient op and the deck prints no figure. The clean copy prints its figures.
   * - R8
     - The HD3 budget added to -30.2 dBc, and the TIA's share was taken at dark bias.
     - medium
     - VGA stages budgeted at minimum gain, TIA taken at full-light bias.
     - hd3 at ss_cold, gain 0, HD3 of the tone at each stage output: TIA -54.0, follower -43.3, VGA1 -39.1, VGA2 -35.1, chain -34.1 dBc. VGA stage 2 dominates; at ff_cold it gives -30.3 and the chain -30.4 dBc.
   * - R9
     - ref_filter's kT/C was missing from the noise budget.
     - low
     - Counted; C = 10 pF.
     - noise at ss_hot, contribution by device: ref_filter resistor 1.8%, TIA Rf 21.5%, steering pair 23.7%, other TIA devices 20.5%, VGA1 22.4%, follower 8.3%. Input noise 0.495 uA against 0.45 uA: listed as unmet. Second round: with Rf 1.4 times longer (R22) the input noise is 0.419 uA at ss_hot, and the row is met.
   * - R10
     - A fixed stack needs about 1.11 V across ss_cold and ss_hot; at ss_hot the VGA1 source reaches 0.046 V on the peak.
     - high
     - A slow common-mode servo sets the steering tail so that the replica VGA1 source sits at 0.24 V.
     - hd3, gain 0, least Vds of the TIA device, follower source and VGA1 tails over the tone: ss_cold 206, 125, 171 mV; ss_hot 213, 146, 168 mV; ff_cold 168, 445, 131 mV. cm_loop at every corner: 84.3 to 90.3 degrees.
   * - R11
     - The minimum-gain centre still reached 58.2 to 58.8 dBOhm at ss_cold; the maximum-gain stage figure left out the triode.
     - medium
     - TIA gain from its real bias, minimum gain centred at tt, maximum gain checked with the triode in the chain.
     - ac at ss_cold, ss_hot, ff_cold: gain 0 as in R4; gain 1: 81.39, 78.15 and 78.23 dBOhm, light for 500 mVpp 42.6, 61.9 and 61.3 uApp.
   * - R12
     - A degenerated tail leaves about 0.02 V in the dark.
     - low
     - Tail not degenerated; its gate is RC-filtered and its node has 10 pF to vdd.
     - light_sweep at ss_cold as in R5 (tail 182 mV at least, dark to 700 uA). Noise at ss_hot, gain 1: the tail device is 2.6% of the output noise power.
   * - R13
     - Maximum gain with slow transistors at 85 C and 1.08 V falls below 76 dBOhm with typical or low resistors, a crossing that no locked corner has.
     - medium
     - Not fixed yet. The case gave 74.27 dBOhm when first run; the later VGA rework and the current cells bring it to 75.65 dBOhm. Adding gain everywhere is blocked by the minimum gain at ss_cold (57.33 dBOhm against 58), so the fix is a narrower gain spread over resistor corners.
     - ``signoff run signoff/crossings.toml``, row transimpedance_max_gain_slow_hot: 75.65 dBOhm with low resistors, 77.25 with typical ones. Listed as unmet. Second round: 77.90 dBOhm with low resistors and 79.78 with typical ones (row transimpedance_max_gain of ``signoff/crossings.toml``, now held at every crossing), met.
   * - R14
     - With fast transistors at 85 C and 1.08 V the signal input needs current taken out at full light, which a source-only pair cannot do.
     - medium
     - An NMOS device on ctrl (40 um, 540 Ohm) sinks from the signal input as the PMOS side runs dry; it is off in the dark.
     - ``signoff run signoff/crossings.toml``, row output_offset_fast_hot_light: 2.7 mV in the dark and at the light for 500 mVpp at minimum gain.
   * - R15
     - A single inverting peaking stage makes the driven half oppose the direct half, with a right half-plane zero.
     - high
     - A second inversion in the peaking path (PMOS stage into an NMOS active-inductor load), so the driven half adds in phase.
     - A TIA run with the driven gate tied to the input gave 1.81 GHz against 3.62 GHz with the path (tt, 0.4 pF, one run during the TIA's design). Second round: the planted fault tests/faults/peaking_single_inversion.patch joins the coupling capacitor to peak in the schematic and the layout alike; ``signoff run signoff/tia_pair.toml`` sees the row tia_f_high fall from 2.4 GHz to 0.13 to 0.15 GHz.
   * - R16
     - The offset row could be met in the dark, without the light that the loop must remove.
     - medium
     - The offset bench takes each sample in the dark and at the average light for 500 mVpp at that gain, checks the lit point against a short transient, and prints the larger magnitude.
     - offset, 20 samples at each corner and gain: worst 10.1 mV (ss_hot, gain 1, sample 6).
   * - R17
     - Fast transistors with high-resistance passives (ff, -20 C, 1.32 V, wcs): the VGA bleeder gates sat on an rhigh drop against PMOS currents, the outputs rose to 1.17 V, the bleeders and cross-coupled devices left saturation, and the maximum gain fell to 67.1 dBOhm.
     - high
     - The outputs are averaged through two rhigh with no DC current, and an NMOS follower shifts the average down by its own Vgs onto the bleeder gates, so the output level follows the thresholds and not the rhigh value.
     - ``signoff run signoff/crossings.toml``, corner ff_cold_high_res (ff, -20 C, 1.32 V, wcs): 55.36 and 84.84 dBOhm at the gain extremes, upper corner 1.54 and 1.27 GHz, HD3 -31.24 and -36.65 dBc (rows transimpedance_min_gain, transimpedance_max_gain, passband_high and hd3_fast_cold_high_res). The VGA outputs sit at 1.00 V there (operating point of the ac bench). Peaking there is 1.42 dB at minimum gain and 1.17 dB at maximum gain, 0.4 pF, and is listed as unmet.
   * - R18
     - Fast transistors, 85 C, 1.08 V, low passives: 74.4 dBOhm and 0.965 GHz at maximum gain.
     - high
     - Gain plan moved with R22; the corner is ff_hot of ``signoff/crossings.toml`` with ac rows at both gains.
     - ``signoff run signoff/crossings.toml``, corner ff_hot: 52.33 and 77.43 dBOhm, upper corner 1.19 and 1.02 GHz, peaking 0.26 dB at most, offset 3.5 mV at the light for 500 mVpp.
   * - R19
     - Peaking was taken above midband only, while the chain rose 1.08 dB (tt) and 1.71 dB (ff_cold) near 130 to 200 kHz at maximum gain.
     - high
     - Peaking is taken over the whole sweep (tests with a bump below midband and its mirror above). With ctrl held by a source the response was flat within 0.15 dB, and with the servo held it kept its bump, so the rise came from the offset loop alone: two mirror poles of the error amplifier near 340 and 640 kHz. The error amplifier now reaches ctrl by a mirror-free fast path (a small pair into a diode, coupled to ctrl through 5 pF) beside the precise slow OTA, which reaches ctrl through 2 MOhm and 10 pF.
     - ac at every locked corner (``signoff run signoff/malift.toml``, row peaking over the whole sweep): 0.58 dB at most (ss_hot, gain 1, in the upper band). The rise below midband is 0.27 dB at most, at minimum gain at ff_hot and ss_hot_low_res, near the servo's crossover (single-bench ac runs at each crossing). tests/test_ac.py holds a bump of 2.28 dB at 150 kHz and at 500 MHz around a 100 MHz midband. dc_loop: 88.8 to 102.8 degrees at the locked corners, 85.5 to 108.1 at the crossings.
   * - R20
     - The error amplifier's 40 um by 4 um input gates put about 0.39 pF on each output.
     - medium
     - rhigh of 100 kOhm into the fast pair and 400 kOhm into the slow pair.
     - ac at tt, maximum gain, single bench before and after the isolation: upper corner 1.0045 to 1.012 GHz. noise at ss_hot: the amplifier is 0.05% of the output noise power. output_offset: 5.66 mV worst over 160 samples.
   * - R21
     - Margins of 1% on the upper corner, 0.67 dB on the minimum gain and 0.4 dB on HD3 before the TIA was drawn.
     - medium
     - Design targets of 1.1 GHz, 57 dBOhm and -31 dBc at every locked corner and crossing.
     - Closing runs, with the drawn TIA: upper corner 1.060 GHz worst at the locked corners (ss_cold, gain 1) and 0.934 GHz at the crossing ss_hot_low_res, short of 1.1 GHz; minimum gain 57.17 dBOhm worst (ss_hot), 0.17 dB over the 57 dBOhm target; HD3 -32.24 dBc worst (ff_cold, gain 0), meeting -31 dBc. The rows themselves hold at every locked corner; the crossing misses are listed.
   * - R22
     - The maximum gain rested on three absolute rppd values and two gm products, which squeezed both transimpedance rows and, through the level shift, the noise.
     - medium
     - Rf 1.4 times longer, as the sensitivity run of the review suggested, and the VGA range moved down by a longer source resistor. The spread itself was not narrowed: a bias that makes gm times the load a resistor ratio (a constant-gm cell) is a new bias scheme, which needs its own review first, and is listed.
     - noise at ss_hot, gain 1: 0.419 uA (0.495 uA before), so the input-noise row is met. Maximum gain over corners and crossings spans 77.43 (ff_hot) to 84.84 dBOhm (ff_cold_high_res), 7.4 dB; minimum gain 52.33 (ff_hot) to 57.17 dBOhm (ss_hot). The spread is listed as open (vga_gain_spread in the pending list).
   * - R23
     - In a fresh shell after ``bash .ci/run``, ``make test`` stopped on a missing pytest and ``signoff sim`` printed no figure, because the virtual environment was on PATH only inside ``.ci/run``.
     - medium
     - ``make`` builds ``build/venv`` and every post calls ``build/venv/bin/python``. ``.ci/run`` puts nothing on PATH and runs ``make all`` and ``make test`` as the README gives them.
     - ``bash .ci/run`` on a clean clone with an empty HOME (green, 29 min 17 s on two cores), then ``make pytest`` (140 passed) and ``signoff sim signoff/malift.toml ac --corner tt`` (figures printed) in a new shell with the machine's PATH and nothing activated. tests/test_settle_gate.py runs ``signoff sim`` in a copy that reaches build/venv the same way.
   * - R24
     - The VGA's PMOS bleeders and cross-coupled devices have their gates on pb = output level less the follower's Vgs, so their margin to triode is about the PMOS threshold less that Vgs, by construction. Worked by hand with equal thresholds, the positive half-cycles reach triode and VGA stage 2 alone gives -26.5 to -33 dBc.
     - high
     - None in the circuit. With the kit's thresholds the margin is positive: the bleeders sat 0.1 to 0.15 V over Vdsat at every locked and crossing corner in the operating points of the VGA round, and the hd3 bench prints their least Vsd over the tone.
     - hd3 at every locked corner, least Vsd of the bleeders over the tone (vds_min_vga*_bleeder_*), and HD3 -32.24 dBc worst at both gains. The reviewer's case assumed equal NMOS and PMOS thresholds.
   * - R25
     - The servo's setpoint relief compares a 2 um by 40 um copy of the tail drive with 50 nA. Against the 800 um by 0.26 um tail that ratio is 61,500, not 2,000, so the relief would be on at every ordinary tail and pull sref to 0.13 to 0.16 V.
     - high
     - None: the relief is keyed to the tail gate through a long device whose threshold differs from the tail's, and in simulation it injects under 1 nA wherever the tail carries more than about 0.1 mA. The hand case assumed equal thresholds.
     - hd3 at tt, both gains: least sref over the tone 240 mV (single bench). The ac, offset and hd3 benches settle at every locked and crossing corner, and the servo holds at ff_hot_high_res with a 31 uA tail.
   * - R26
     - With the VGA outputs near vdd - 0.28 V, VGA stage 2's tails and the output buffer's sinks run short of headroom at ss_cold, 1.08 V (a hand estimate of 0.11 V and 0.065 V in the troughs), and a lower output level would break R24.
     - medium
     - None yet. The buffer's sinks run at about 1.25 mA for headroom. The least Vds over the tone at ss_cold, minimum gain, is printed by the hd3 bench; the HD3 row holds.
     - hd3 at ss_cold, minimum gain: the VGA stage 2 reference-side tail keeps 63 mV and the buffer sink 97 mV over the tone (single-bench runs of the bandwidth round), HD3 -32.2 dBc. Both are under the 0.11 V of the plan; the rows hold.
   * - R27
     - The error amplifier's offset: the 1:20 mirrors refer their own threshold mismatch to the input one to one, so the output mirrors (0.15 um by 64 um) dominate and the sigma is 2 to 3 mV, not under 1 mV.
     - low
     - The slow OTA's NMOS output mirrors were made four times the area (equal 0.15 um fingers), the PMOS mirror kept at 9.6 um2 for the response at ff, 85 C.
     - output_offset: 20 samples at each locked corner and gain, dark and lit: 5.66 mV worst (ss_hot, gain 1, sample 13).

Gain-control rework
-------------------

Rows R28 to R35 are the review cases of the landed chain that this round answers, worked on the landed main in a copy. The gain controller, the replica-referred triode gate and the new rows changed the architecture, so one fresh reviewer had only the specification and the changed plan, before any changed cell was drawn or simulated, and worked its cases on small decks of the kit (a stage deck of one VGA stage with ideal tails and loads, and single devices). Its findings are R46 to R49. Figures in these rows come from the closing runs of 2026-12-21 (``make test`` inside ``bash .ci/run`` on a clean clone, commit b601a7a, green in 17 min 39 s on the 8-core machine), from ``make levels`` and ``make gain_step`` of the same day (doc/levels.md and doc/gain_step.md), or from the single-bench command named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R28
     - The tone was sized from the small-signal transimpedance in the dark and reached 454.8 mVpp at ff_cold, minimum gain; at 497.5 mVpp HD3 was -29.89 dBc.
     - high
     - benches/tone.inc sizes the tone at the lit, settled point and iterates the transient until the smaller of twice the fundamental and the peak to peak lies from 500 to 505 mV; measure/hd3.py prints both swings (swing_fund_mv, swing_pp_mv) and HD2 beside HD3 and prints no HD3 outside that window (``--window 500,505``). The model bench's chain tones use the same fragment. At a true 500 mVpp HD3 at ff_cold, minimum gain, was -28.7 dBc with the bleeder level shift of the landed cell (MF 100 um); MF is now 150 um.
     - hd3 row at a true 500 mVpp, closing run: worst -30.72 dBc at ff_cold, minimum gain (516.9 mV from the fundamental, 502.1 mV peak to peak); -35.82 / -40.27 dBc at tt, -34.16 / -39.53 at ss_hot, -32.59 / -38.31 at ss_cold (minimum / maximum gain), each in two or three transients. The hd3_level row and the model bench size their tones through the same fragment.
   * - R29
     - sf, -20 C, 1.08 V: HD3 -29.27 dBc at 441 mVpp, with the follower source and VGA1's tail near triode; the bleeders' room is Vth of the PMOS less Vgs of the NMOS level shift.
     - high
     - sf and fs at -20 C and 85 C with 1.08 V and typical passives are corners of ``signoff/crossings.toml``, with the row hd3_skewed. The wider level shift (MF 150 um) moves every bleeder about 30 mV further from triode. The shift still rests on a threshold difference; a replica-referred shift (a PMOS diode under the output average) was tried and collapsed the minimum gain to 30.6 dBOhm at ss_cold, because the bleeders then took the whole tail current, and was not kept.
     - Closing crossings run, row hd3_skewed: -27.70 dBc at sf, -20 C, minimum gain (listed), -30.51 at sf, 85 C, -34.07 and -34.53 dBc at fs; at sf, -20 C the upper corner is 1.020 GHz at maximum gain and the peaking 0.54 dB. The row hd3_fast_cold_high_res gives -30.00 dBc (listed). The loops hold at every skewed corner (see Crossings).
   * - R30
     - VGA stage 1 is driven single-ended, so the source common mode carries half the input and modulated the triode device's gate-source voltage: HD2 -20.7 dBc for 630 uApp at ff_cold and -24.7 dBc at tt.
     - high
     - The triode device's gate is held at the source midpoint m (RS split in two) plus the Vgs of a replica diode MD of MV's length, set by a control current, and bootstrapped to m by 0.5 pF (CG). A 0.1 pF capacitor from the gate to stage 1's input adds the share that the body effect needs (R47).
     - Row hd3_levels, closing run: worst -33.74 dBc (ss_cold, 630 uApp) at 630 and 200 uApp. ``make levels`` at six inputs and the four locked corners: HD3 -33.74 dBc worst, HD2 -29.78 dBc worst (ss_hot, 630 uApp, the only run over the -30 dBc target), transistor SNDR 28.39 dB at worst against the landed 20.2 dB at ff_cold.
   * - R31
     - The upper corner dipped to 0.847 GHz at tt between the gain extremes (0.908 at ss_hot, 0.911 at ss_cold, 0.936 at ff_cold).
     - high
     - Rows passband_high_pins and peaking_pins at 13 pin voltages and peaking_pins_1pf at five (bench band). A source capacitance that joins as the triode device turns on (0.43 pF from each source, joined through a 90 um switch whose gate is MV's) restores part of the band. Three recorded attempts in the design notes. The rows stand in ``signoff/pending`` where they miss.
     - Closing run: passband_high_pins 0.941 GHz at ss_hot, 0.25 vdd, and 11 of 52 values under 1.0 GHz, all at ss_hot and ss_cold between 0.25 and 0.67 vdd and at tt and ff_cold near 0.5 vdd (0.997 GHz at tt); peaking_pins 1.016 dB at ss_cold, 0.33 vdd; peaking_pins_1pf 0.357 dB at worst. Listed.
   * - R32
     - Maximum gain spanned 77.43 to 84.84 dBOhm over corners and crossings; stage 2's source and the output common mode follow no reference.
     - medium
     - Not built. A beta-multiplier tail bias was studied on a single-device deck (one 2 um finger of the pair device at its own density, a rppd of RL's width): gm times RL spread 0.175 to 0.229 over seven corners and crossings against 0.167 to 0.230 with the fixed current, since the short-channel device does not follow the square law. The review's own beta multiplier held gm RL within 12.3 to 14.3 over nine combinations, with tails from 1.01 to 2.50 mA. The two studies disagree, and neither was carried into the chain. The held stage-2 source of the plan was shown by R48 to squeeze stage 1's bleeders at ss_cold. Listed as vga_gain_spread and held_levels.
     - Closing runs: maximum gain 80.65 to 83.29 dBOhm at the locked corners and 76.67 (ff_hot) to 84.23 dBOhm (ff, -20 C, high resistors) at the crossings, 7.6 dB in all. Output common mode 0.23 to 0.50 V over the locked corners (model bench operating points). The hd3 bench shows stage 2's tails 28 to 88 mV into triode at ss_hot over the tone.
   * - R33
     - 27 dB of gain in about 0.3 V of the pin (up to 100 dB/V), and 8 dB between corners at a fixed fraction of vdd.
     - medium
     - The controller reads the pin as a fraction of vdd (pin divided by 3 in rhigh, thresholds from a ladder across vdd) and refers each triode gate to a replica of the triode device, so the threshold drops out (dissertation section 4.4). Each stage's control current comes from a weak-inversion pair and is exponential in the pin below its threshold; stage 2 takes the lower part of the range, stage 1 the upper. The law's slope and corner spread are design targets, not rows.
     - Band bench of the closing run: steepest step 64 to 75 dB/V over the middle 80% of the pin range, and at most 10.0 dB between locked corners at one pin (0.42 vdd). ``make gain_step``: the pin draws 682 nA at vdd at tt (1.76 MOhm); after a step from 0 V to vdd/2 the transimpedance settles within 0.5 dB in 0.61 us at tt and 1.11 us at ss_cold, and the output level within 5 mV in 27.5 and 15.0 us, set by the offset loop.
   * - R34
     - margins.inc printed raw Vds against a fixed 0.11 V, so no device was ever flagged in triode.
     - medium
     - benches/margins.inc prints Vds less the kit model's own Vdsat (PSP vds and vdss, saved by margins_save.inc) over the tone for every current source and every device that must stay saturated, including the controller's outputs; the extracted TIA devices, which have no stable names, print Vds from the labelled nets. A probe left out of the save list fails the run.
     - hd3 bench, closing run: at ff_cold, minimum gain, stage 1's signal-side tail is 50 mV and stage 2's bleeders 43 mV into triode on the tone; at maximum gain stage 1's controller output keeps 14 mV at ss_hot and 17 mV at ss_cold. These figures are printed, not judged.
   * - R35
     - C_int (20 pF), Cy, Ct, Cf, the servo's 15 pF and ref_filter's 10 pF were single cap_cmim instances above the kit's 8 pF cell.
     - low
     - Each is now two or three cells of at most 73 um on a side (C_int three of 66.4 um, the others two).
     - Schematic read; the offset, dc_loop and cm_loop rows of the closing run hold (offset row 7.20 mV worst over 160 samples, dc_loop 88.8 deg, cm_loop 83.9 deg).
   * - R46
     - The plan sized the replica diode and the control current from the square law. At 40 uA a diode of 1/16 of MV's width sits in weak to moderate inversion and MV reached 7.2 to 8.4 mS against about 22 mS planned, about 3.6 dB a stage below the landed maximum gain.
     - high
     - MD at 1/160 of MV (1.5 um against 240 um) and up to about 30 uA of control current, sized from a whole-chain sweep of stage gain against a forced control current; the gate stops near vdd - 0.15 V at 1.08 V. The controller outputs' Vds less Vdsat is printed over the tone.
     - Closing run: transimpedance_max_gain 80.65 dBOhm at ss_hot (81.32 landed), 80.88 at tt; stage 1's controller output keeps 14 mV over Vdsat at ss_hot at maximum gain (hd3 bench).
   * - R47
     - The bootstrap alone removes only about 9 dB of the HD2, because MV's threshold rises by body effect (about 0.09 V a volt of m): -29.6 dBc against -20.5 dBc landed at mid gain in the stage deck.
     - medium
     - 0.1 pF (CI) from the gate to stage 1's input, which moves twice as far as m, so the gate moves by about (1 + 0.09) m. The stage deck gave -46.6 dBc with it.
     - ``make levels``: HD2 at 630 uApp -40.84 dBc at tt, -34.58 at ff_cold, -32.28 at ss_cold and -29.78 at ss_hot, against -24.7 dBc (tt) and -20.7 dBc (ff_cold) on the landed chain.
   * - R48
     - Holding stage 2's source at 0.24 V at ss_cold, 1.08 V puts stage 1's output common mode at 0.84 V and leaves stage 1's bleeders 0.107 V at the tone's peak, where every bleeder size tried loses 22 to 25% of its current.
     - medium
     - The held stage-2 source was not built (held_levels in ``signoff/pending``); the budget of stage 1's bleeders and stage 2's tails must be split before a hold level is chosen.
     - Not run on the chain; the headroom figures of the closing run's hd3 bench give the present margins (the hd3 bench gives stage 1's bleeders 11 to 131 mV over Vdsat on the tone at ss_cold and ss_hot).
   * - R49
     - At the bottom of its range MD is in weak inversion and MV's conductance is proportional to the control current, so 1 uA left at a pin of 0 V adds 1.3 dB to a stage's minimum gain and 3 uA adds 3.1 dB; a pair that leaks microamps at 85 C takes it straight off the 58 dBOhm margin.
     - low
     - Stage 2's pair has a copy with its pin side at vss, one and a half times whose current is taken from the mirror input, and a 0.4 uA sink on each controller output takes the mirrors' leakage. The minimum gain at ff, 85 C, 1.08 V with high resistors went from 59.86 dBOhm with 60 nA sinks to 54.80 dBOhm.
     - Closing runs: minimum gain 57.62 dBOhm at ss_hot and 56.72 at ss_cold; at the crossings 55.99 dBOhm at worst (ss, 85 C, typical resistors) and 55.12 at ff, 85 C, 1.08 V with high resistors.
   * - R50
     - Stage 2's cross pair, weakened near minimum gain, recovered at 0.1 uA of control current, so peaking returned just above 0 V.
     - high
     - A copy of MD releases it as MV conducts.
     - Closing runs of f05fd23, band rows.
   * - R51
     - The cross pair change cost 1.3% of band at maximum gain; tt at 1.08 V and ff at 1.2 V fell under 1.0 GHz.
     - medium
     - Stage 1's coupling capacitors smaller, both pairs narrower, bleeders 100 um.
     - Closing runs of 41de0f2, crossings.
   * - R52
     - On the replica side of the drawn TIA pair, CD's Metal5 bottom plate stood 0.23 um from the input's 1.6 um wide Metal5 landing over a 2.8 um run, under the kit's 0.24 um beside a line wider than 0.39 um (Mn.e). The DRC that signoff runs does not report it.
     - medium
     - CD starts 0.8 um beyond RB's edge; the space is 0.43 um.
     - The space read from the built GDS with KLayout's Python module, outside CI. Closing run of a18536d, tia_pair: DRC and LVS pass, tia_f_high 2.399 GHz.

The reviewer also found sound: the stage at zero control current equals the landed minimum, the corner spread of a stage at a fixed control current (8.4 to 9.7 dB over nine MOS corners at 13 uA, against 2.8 to 13.2 dB at a fixed pin on the landed stage), DC body-effect tracking of MD and MV, MD's headroom, the common-mode split of the control current, the minimum-gain HD3 and the gate node's single pole. It did not test the start-up or stability of the held-level loops or of a constant-gm bias, which were not built.

Crossings
---------

The crossings in ``signoff/crossings.toml``, a selection of those that the specification's ranges allow, were run once with each block's shortest bench, outside CI, on the cells of commit 41de0f2 with the drawn TIA: ac, hd3 and offset through ``signoff/crossings.toml`` (its closing run, and ``signoff sim`` for the corners where no row runs hd3 or offset), and tia_stab, dc_loop and cm_loop through a scratch copy of it with those benches added (``signoff sim ... --corner C``). Rows that missed there are kept in ``signoff/crossings.toml`` and listed while unmet.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Crossing
     - Figures
   * - ss_hot_typ_res (ss, 85 C, 1.08 V, typical passives)
     - 56.04 / 78.86 dBOhm, upper corner 1.121 / **0.970 GHz** (listed), peaking 0.14 dB at most; hd3 -34.00 / -40.49 dBc; offset 1.49 mV; tia_stab 79.2, dc_loop 87.9, cm_loop 90.9 deg at least.
   * - ss_hot_low_res (ss, 85 C, 1.08 V, low passives)
     - 54.13 / 76.94 dBOhm, upper corner 1.196 / **0.904 GHz** (listed), peaking 0.19 dB at most; hd3 -33.14 / -41.21 dBc; offset 1.99 mV; tia_stab 79.7, dc_loop 86.9, cm_loop 97.8 deg at least.
   * - ff_hot (ff, 85 C, 1.08 V, low passives)
     - 52.16 / 76.49 dBOhm, upper corner 1.265 / **0.983 GHz** (listed), peaking 0.26 dB at most; hd3 -32.43 / -40.88 dBc; offset 3.69 mV, 3.43 mV at the light for 500 mVpp (row); tia_stab 83.7, dc_loop 88.7, cm_loop 96.7 deg at least.
   * - ff_hot_high_res (ff, 85 C, 1.08 V, high passives)
     - 55.12 / 80.01 dBOhm, upper corner 1.170 / 1.128 GHz, peaking 0.40 dB at most; hd3 -33.90 / -39.43 dBc; offset 3.00 mV; tia_stab 84.2, dc_loop 86.2, cm_loop 106.6 deg at least.
   * - ff_cold_high_res (ff, -20 C, 1.32 V, high passives)
     - 55.67 / 84.10 dBOhm, upper corner 1.474 / 1.252 GHz, peaking 0.73 dB at most at the gain extremes and **2.14 dB** at 0.42 vdd (listed); hd3 -34.12 / -36.45 dBc; offset 2.05 mV; tia_stab 81.7, dc_loop 87.2, cm_loop 84.7 deg at least.
   * - sf_cold (sf, -20 C, 1.08 V, typical passives)
     - 53.85 / 80.38 dBOhm, upper corner 1.468 / 1.027 GHz, peaking 0.12 dB at most; hd3 -30.61 / -34.41 dBc; offset 2.11 mV; tia_stab 78.9, dc_loop 90.0, cm_loop 85.2 deg at least.
   * - sf_hot (sf, 85 C, 1.08 V, typical passives)
     - 53.18 / 77.67 dBOhm, upper corner 1.290 / 1.033 GHz, peaking 0.32 dB at most; hd3 -31.30 / -37.49 dBc; offset 2.80 mV; tia_stab 82.2, dc_loop 92.7, cm_loop 93.7 deg at least.
   * - fs_cold (fs, -20 C, 1.08 V, typical passives)
     - 55.45 / 81.34 dBOhm, upper corner 1.238 / **0.983 GHz** (listed), peaking 0.07 dB at most; hd3 -33.93 / -43.70 dBc; offset 1.08 mV; tia_stab 79.3, dc_loop 88.8, cm_loop 83.9 deg at least.
   * - fs_hot (fs, 85 C, 1.08 V, typical passives)
     - 55.43 / 78.72 dBOhm, upper corner 1.077 / 1.002 GHz, peaking 0.15 dB at most; hd3 -34.12 / -43.75 dBc; offset 1.45 mV; tia_stab 81.8, dc_loop 90.4, cm_loop 90.2 deg at least.
   * - ss_hot_high_supply (ss, 85 C, 1.32 V, high passives)
     - 55.92 / 82.33 dBOhm, upper corner 1.410 / 1.153 GHz, peaking 0.77 dB at most at the gain extremes and **1.48 dB** at 0.25 vdd (listed); hd3 -41.03 / -40.74 dBc; offset 1.40 mV; tia_stab 80.3, dc_loop 90.7, cm_loop 88.4 deg at least.
   * - ss_cold_high_supply (ss, -20 C, 1.32 V, high passives)
     - 56.45 / 84.73 dBOhm, upper corner 1.538 / 1.171 GHz, peaking 0.78 dB at most at the gain extremes and **2.16 dB** at 0.42 vdd (listed); hd3 -36.04 / -37.40 dBc; offset 1.21 mV; tia_stab 78.4, dc_loop 88.3, cm_loop 81.6 deg at least.
   * - ss_typ_supply (ss, 27 C, 1.2 V, high passives)
     - 56.36 / 83.11 dBOhm, upper corner 1.378 / 1.108 GHz, peaking 0.50 dB at most at the gain extremes and **1.51 dB** at 0.33 vdd (listed); hd3 -39.10 / -39.96 dBc; offset 1.19 mV; tia_stab 78.5, dc_loop 89.9, cm_loop 85.5 deg at least.
   * - tt_low_supply (tt, 27 C, 1.08 V, typical passives)
     - 54.66 / 79.86 dBOhm, upper corner 1.242 / 1.009 GHz, peaking 0.12 dB at most; hd3 -34.34 / -40.80 dBc; offset 1.63 mV; tia_stab 81.1, dc_loop 90.5, cm_loop 87.2 deg at least.
   * - ff_cold_typ_supply (ff, -20 C, 1.2 V, low passives)
     - 53.27 / 80.04 dBOhm, upper corner 1.436 / 1.011 GHz, peaking 0.12 dB at most; hd3 -35.38 / -38.75 dBc; offset 2.56 mV; tia_stab 81.4, dc_loop 89.9, cm_loop 84.8 deg at least.
   * - ss_cold (locked)
     - see the closing run of ``signoff/malift.toml``.

Figures are given at minimum / maximum gain with 0.4 pF, the HD3 tones at 500 to 505 mVpp, the offset as the larger of the dark and lit figures over both gains; stability at 0.4 pF and 1 pF, dark and lit for tia_stab. The hd3 and offset figures at ss_hot_typ_res, ss_hot_low_res, ff_hot, ff_hot_high_res, the three slow corners above 1.08 V, tt_low_supply and ff_cold_typ_supply come from ``signoff sim`` on the same cells, since no row runs them there.

Model
-----

The Verilog-A model is fitted at each locked corner by the model bench, from whole-chain runs with the drawn TIA: ac at 13 pin voltages from 0 to vdd, .noise and a 200 MHz tone for 500 mVpp at both gain extremes. Its findings on the design and the run behind each are below. The run is ``signoff sim signoff/malift.toml model`` at all four corners, unless the closing run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Run, and what it showed
   * - M1
     - The upper corner dipped between the gain extremes, where the triode devices are part on and the source networks' peaking no longer matches the stage gain. The rows passband_high_pins and peaking_pins now hold the band at 13 pin voltages (R31); the gain-tracking source capacitance raised the dip but did not remove it.
     - Closing run, band bench: 0.997 GHz at tt (0.5 vdd), 0.941 GHz at ss_hot (0.25 vdd), 0.969 GHz at ss_cold (0.5 vdd) and 0.997 GHz at ff_cold (0.58 vdd), against 0.845, 0.908, 0.911 and 0.935 GHz on the landed chain.
   * - M2
     - The two VGA stages turn on at pin fractions that the gain controller sets, stage 2 first (half its control current at 0.55 vdd) and stage 1 last (0.85 vdd), no longer at thresholds set by their source levels; the 50 mV between the stages' sources of the landed chain no longer enters the law. The model's law, two soft turn-ons with fitted thresholds, fits the new law less closely, and its fitted thresholds carry no physical meaning.
     - Closing run (b601a7a), model bench: the law fits the 13 chain values within 0.33, 0.36, 0.40 and 0.26 dB at tt, ss_hot, ss_cold and ff_cold (zt_error_max_db); model_agreement 0.27, 0.28, 0.31 and 0.18 dB.
   * - M3
     - The input-referred noise has a flicker corner of 17 to 25 MHz, so flicker noise is 12 to 20% of the noise power integrated from 10 kHz to 1 GHz. Its source among the blocks was not traced.
     - Closing run, noise fit: 9.5 pA/sqrt(Hz) white with a 24.8 MHz flicker corner at tt, 8.4 to 10.1 pA/sqrt(Hz) and 17 to 25 MHz over the corners. The model's integrated input noise is within 6% of the transistors' at every corner (irn_model_ua against irn_chain_ua, 0.339 against 0.358 uA at ff_cold).
   * - M4
     - The model's SNDR stays near 35 dB at every input level, while the transistors' falls to 28.4 dB at 630 uApp at ss_hot, where HD2 dominates at mid gain. The model holds odd cubics only, fitted at the gain extremes, so its SNDR figure is an upper bound until the model gains an even-order term.
     - Closing run, row sndr: 34.98 dB at worst (ss_hot, 80 uApp), 35.63 dB at tt. ``make levels`` on the transistors: 28.39 dB at ss_hot, 630 uApp, 33.61 dB at worst at ff_cold.
   * - M5
     - The model's midband transimpedance at maximum gain agrees with the transistors' within 0.31 dB at every corner, and its upper corner at maximum gain within 0.7%. The agreement is the fit's own residual at the vdd point, which a model figure held out of the fit would judge better.
     - Closing run, row model_agreement (0.18 to 0.31 dB), and f_high_model_ghz against f_high_chain_ghz (1.049 against 1.056 GHz at tt).
   * - M6
     - The output common mode moves with the corner, from 0.23 V at ss_cold to 0.50 V at ff_cold, since the output buffer follows the VGA outputs, which sit a fixed drop below vdd, through an NMOS gate-source voltage. The output common-mode loop that would hold it is not built (held_levels); the datasheet gives the range that the ADC sees.
     - Closing run, the model bench's operating point at maximum gain (vcm): 0.364 V at tt, 0.233 V at ss_hot, 0.226 V at ss_cold, 0.504 V at ff_cold.
