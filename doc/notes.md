# Design notes

Failures met while bringing up the first-cut chain, each with its cause and fix. Figures come from single-bench runs at one corner (plain ngspice through the corner libraries, or `signoff sim`), unless a run is named.

## TIA pair and follower

- **Plain TIA far too slow.** A 450 um amplifier at 5 uA/um gave 1.24 GHz. The kit's gate overlap capacitance (about 0.52 fF/um) puts Cgd across Rf and on the output. We went to 300 um at about 9 uA/um, split into the direct and the driven half, which also takes the driven half's Cgd off the input.
- **Peaking path that opposes the direct half.** A single common-source peaking stage inverts, so the half it drives subtracts from the direct half and the zero lands in the right half-plane. The path has a second inversion (a PMOS stage into an NMOS active-inductor load), so it adds in phase. With the path, the TIA reaches 3.62 GHz at tt against 1.81 GHz with the driven gate tied to the input.
- **First peaking path barely helped.** Its gain was 0.37 with -93 degrees at 3 GHz because the node driving the driven half was slow. A denser active-inductor device with a longer gate resistor raised the gain and the inductive rise.
- **Peaking path noise.** The 3.2 kOhm active-inductor gate resistors put 21% of the chain's output noise on the driven half's gate (gm/2 of 20 mS). They are now about 280 Ohm, with 120 fF and 220 fF beside the gates to keep the zero near 2 GHz, and the path runs 1.5 times the current.
- **Peaking path current against bandwidth.** Scaling only the first stage of the peaking path did nothing for noise, since the second stage (R5, M4, M5) dominates; the extra current went there. Doubling M2 added about 60 fF at the input and slowed the TIA, and a larger C5 zero to recover it pushed ss_cold peaking past 0.5 dB.
- **Follower size against the TIA.** A wider follower device loads the TIA output with its gate and n-well (TIA stage 2.58 to 2.23 GHz), and a denser one raises Vsg, so the servo pulls the TIA output down (HD3 -27.6 dBc and 89 mV of Vds at ff_cold). The follower stays at 600 um and about 1.5 uA/um, with 0.9 mA from an L = 1 um mirror and a 3.3 MOhm, 13 kHz gate filter; the mirror's gate leakage through that resistor shifts its gate by 2 to 5 mV at ss_cold and ff_cold.
- **Follower current source near triode.** With L = 0.13 um the mirror kept 72% of its current at 0.2 V of Vsd at ss_cold, where the follower output must sit near 0.85 V for the VGA input. At L = 0.5 um (360 um wide, diode matched) it kept 92%, and the current mirror at L = 1 um keeps 94%. Filtering the mirror gate removed the 11% of output noise that the diode contributed.
- **TIA slowed by the longer Rf.** Rf 1.4 times longer met the noise row but took the TIA stage at ss_hot from about 2.49 to 1.98 GHz. The peaking path was resized (M4 160 um, R3 and R5 4 um long, C5 25.5 um), which brought the drawn stage to 2.16 GHz in the chain. A shorter RD (5.0 um) raised the stage to 2.07 GHz but deepened its loss at 1 GHz, so the chain fell from 0.969 to 0.957 GHz, and a wider direct half (M1A 180 um) slowed the stage to 1.82 GHz through its input capacitance. R5 alone at 5 um peaked the stage 0.37 dB, and M4 at 180 um 0.73 dB at ss_cold. The stage gained 15% but the chain only 0.7%, because the VGA stages roll off about 10 dB/GHz near 1 GHz, so the chain's upper corner has to be won in the VGA.

## VGA stage and output buffer

- **Gain and bandwidth short of the plan.** The plan assumed an NMOS fT of 28 to 49 GHz near 5 uA/um; the kit gives about 12 GHz there. The first stage reached +12.6 dB and 1.0 to 1.5 GHz. The pair's output resistance at L = 0.13 um also ate a third of the load. The second version used a 180 um pair at L = 0.16 um with 1.5 mA tails, 96 fF of neutralization, a capacitor across the source resistor to cancel the output pole at minimum gain, and PMOS bleeders whose gates are coupled to the opposite output for shunt peaking at maximum gain. The third went back to a 150 um pair at L = 0.13 um, which loads the stage before it less; the chain now reaches 78 to 81 dBOhm at maximum gain and 1.01 GHz or more at every corner.
- **Stacked bias device.** A wide device stacked over the reference diode to match the tail's Vds took almost all of the diode's Vgs, and the tails ran at 3.7 mA. Plain diodes with ratios set from simulated currents replaced it.
- **Wider bleeders moved the output level to 1.1 V.** The bleeder and its reference diode sit at different Vsd, so the output level is the difference of two large currents. The bleeder was brought back to 130 um at L = 0.3 um, which gives 0.78 V at ss.
- **Too much neutralization peaks.** At 150 fF or more the first stage peaked 2 to 4 dB at ss_cold, because the cancelling term grows with gain. 96 fF is the compromise.
- **Bleeders in triode at ff_cold.** With the output level set by the difference of tail and bleeder currents, the bleeders reached 0.20 V of Vsd against 0.21 V of Vdsat at ff_cold, shunted the load and left stage 1 with 1.2 dB of minimum gain. The bleeder gates now sit on the output common mode shifted down about 0.3 V (two 25 kOhm rhigh with a 25 uA sink), so the bleeders act as a diode for the common mode and as current sources for the signal. A first shift of 0.4 V starved them.
- **Minimum-gain peaking from the source capacitor.** 250 fF across the source resistor gave 1.46 dB at ss_cold; 150 fF gives at most 0.5 dB.
- **Upper corner just short at maximum gain.** With 74 fF on the peaking bleeders' gates the chain reached 0.968 to 0.996 GHz. 96 fF gives 1.012 GHz worst with 0.90 dB of peaking at ss_cold; 10 um plates peak past 1 dB.
- **Output level on an rhigh drop (crossing ff, -20 C, 1.32 V, wcs).** The bleeder gates sat on the output common mode shifted down by a sink current through rhigh, so the shift followed the absolute rhigh value against the PMOS corner. There the shift reached 0.50 V, the outputs sat at 1.17 V and the minimum gain fell to 40 dBOhm. The outputs are now averaged through the two rhigh with no DC current, and an NMOS follower (100 um, L = 0.5 um, about 20 uA) shifts the average down by its own Vgs onto the bleeder gates. The outputs sit at 1.00 V at that crossing.
- **Follower at L = 0.13 um.** With 5 uA the bleeders kept only 0.07 to 0.10 V over Vdsat (the margin is about the PMOS threshold less the follower's Vgs) and HD3 was -29 dBc. L = 0.5 um and 20 uA give 0.10 to 0.15 V.
- **Longer RS alone.** A longer source resistor for a lower minimum gain (RS 5.8 um) gave HD3 -26 dBc, because every stage input swings more and the stage-2 tails and bleeders reach triode on the peaks. RS is 6.3 um with a smaller source capacitor and a narrower pair.
- **Common mode from the shared tail gate.** The signal-side source drove the shared tail gate through the tail's Cgd and put up to 28% common mode on the stage outputs. 16 pF on the tail gate (two cap_cmim cells) took HD3 at ff_cold from -30.7 to -32.4 dBc. Tails of 1200 um at L = 1 um balanced the outputs too, but their drain capacitance across RS peaked the minimum gain 1.9 dB at ss_cold.
- **More tail current or a wider pair.** 2 mA tails dropped the stage-2 tails to 0.11 V at 1.08 V, and a 200 um pair cut the maximum-gain upper corner at ss_hot to 0.74 GHz.
- **Neutralization and shunt peaking against temperature.** Both grow with stage gain, so they peak first at the cold corners. CN of 9 um plates gave 7% more bandwidth at ss_hot but 2.6 dB of peaking at ss_cold, and 7 um plates lost 10%.
- **Output buffer current.** Sinks of 1 mA instead of 1.6 mA give the sinks 25 mV more room at 1.08 V for 2% of bandwidth at maximum gain.
- **Smaller triode device.** MV of 100 um or 80 um lowered the maximum gain by 0.5 to 0.8 dB but also the upper corner (ss_hot 0.966 to 0.950 and 0.939 GHz), because its capacitance between the sources helps at high frequency.
- **Bandwidth at maximum gain after the longer Rf.** The chain reached only 0.966 GHz at ss_hot and 0.997 GHz at ss_cold. Stage 2 became its own cell with a 110 um pair and smaller neutralization, which loads stage 1 less, and the cross-coupled devices' gate resistors became 0.5 um of rppd in series with 22.5 um of rsil, so the shunt peaking grows when hot and falls when cold. The worst locked corner is now 1.031 GHz. Gate resistors mostly of rsil (25 um) peaked ss_hot 0.81 dB, and 0.85 um rppd with 17 um rsil peaked ff_cold_high_res 0.3 dB more for 1.2% at ss_cold.
- **More stage-2 tail current.** 11 to 25% more raised the upper corner 4 to 10% but lifted the minimum gain at ss_hot to 57.6 to 62 dBOhm, because at 1.08 V and 85 C the stage-2 tails sit in triode and their low output resistance shunts RS. Tails of 900 to 1200 um removed that tilt but cost 7% of bandwidth through their drain capacitance.
- **Buffer density and bleeder shift.** A buffer of 200 um at 1.3 mA gave 1.3% more bandwidth than 220 um but left the sinks 90 mV over the tone at ss_cold. More bleeder-shift current (MS 11 um) lowered the minimum gain 0.4 to 0.7 dB, raised the light for 500 mVpp and took HD3 at ss_cold to -30.8 dBc.
- **Follower current.** More follower current moved the chain's upper corner by less than 0.2%, so the follower is unchanged.
- **Shunt peaking that grew with the supply.** With slow transistors and high passives the chain peaked 1.63 dB at minimum gain and 1.09 dB at maximum gain at 85 C and 1.32 V, 1.49 and 1.02 dB at -20 C and 1.32 V, and 1.12 dB at 27 C and 1.2 V, against 0.57 and 0.43 dB at ss_hot (crossings run before the change). Stage 2's tails sit in triode at 1.08 V and carry 1.33 mA at 85 C, 1.72 mA at 1.32 V. The bleeders and the cross pair take what the loads do not, so the cross pair's current rose from 0.35 to 0.52 mA, and with it the negative conductance that gives the slow corners their band at 1.08 V. Stage 2 alone peaked 1.47 dB at minimum gain there, and with the cross pair's coupling capacitors shrunk to 1 um it peaked 0.03 dB but the band at ss_hot fell to 0.875 GHz. The cross pair became 54 um with 106 um bleeders (the bleeders went back to 100 um in the next change, below), and near minimum gain a switched pull-up on its gate bias runs it at 40 to 60% of its current (the VGA stage 2 sheet). The closing run gives 0.90 dB at worst over the crossings' gain extremes.
- **Stage current held at its 1.08 V value.** Emulated by the mirror ratio at each corner, stage 2 at its ss_hot current peaked 0.99 dB at ss, 85 C, 1.32 V, but the upper corner at maximum gain fell to 0.974 GHz at tt and 0.916 GHz at ff_cold, where the band needs the full current (single-bench ac). At 1.2 V slow transistors with high passives already peak 1.12 dB at the tail's saturated current, so a supply-independent current alone does not suffice.
- **Cross pair biased from the tail reference.** A PMOS diode fed by a sink on the tail bias line instead of pb held the cross pair's current within 22% from 1.08 to 1.32 V and left 1.40 dB at ss, 85 C, 1.32 V; the pair's own gm still rises with the tail current. With a share added in proportion to the control current the gain extremes met, but the cross pair ramped up too slowly and the band at ss_hot, 0.25 vdd fell from 0.941 to 0.879 GHz.
- **Cross pair biased from an rhigh.** A V/R bias from px to stage 2's source midpoint tracked the passives and not the supply (1.18 dB at ss, 85 C, 1.32 V), but rhigh's -2300 ppm/K starved it cold: 0.988 GHz at ss_cold and 0.997 GHz at ff_cold at maximum gain.
- **Narrower cross pair alone.** With the bleeders widened to hold the output level, 48, 44 and 40 um took the minimum-gain peaking at ss, 85 C, 1.32 V to 1.22, 1.07 and 0.92 dB and the maximum-gain band at ss_cold to 0.997, 0.985 and 0.972 GHz. Only the maximum-gain part of the fix could be taken this way (54 um, 0.91 dB for 1% of band).
- **A switch across the cross pair's gates.** A PMOS switch on ictl between the gate resistors changes no DC level, but at -20 C its threshold left it nearly open (1.39 dB at ss, -20 C, 1.32 V with 20 um), and at 40 um its capacitance raised the peaking again.
- **Pull-up switched on ictl directly.** A PMOS from vdd with its gate on ictl stayed on well into the pin range at 1.08 V (0.896 GHz at ss_hot, 0.25 vdd). With the diode MPT below it the switch opened at 0.1 uA of control current, before MV conducts, so the cross pair came back while the gain was still at its minimum: the peaking returned just above a pin of 0 V and the gain fell 0.3 dB there (found by the review of this change). MW, a copy of MD, now opens the switch as MV begins to conduct, and the gain rises monotonically from the pin's zero.
- **Minimum gain with the weaker cross pair.** Less cross pair current lowers its output conductance and the output level, and the minimum gain at ss_hot rose from 57.62 to 57.95 dBOhm. A longer stage-2 source resistor barely moved it, since stage 2's tails in triode shunt RS there. Stage 1's source resistor halves at 3.5 um give 57.54 dBOhm in the closing run. The same pull-up in stage 1 lowered stage 1's output level, put stage 2's tails deeper in triode and gave 59.67 dBOhm.
- **Cases from the review of the cross pair change.** The plan gave RPX and RPU as 10 and 5 kOhm; in the kit rhigh of 0.5 by 7.4 um is 24 kOhm and 0.5 by 3.7 um 12 kOhm, so px rose 58 to 144 mV, not 60 to 100 mV, and the sheet now gives the measured values. With sf, 85 C, 1.32 V and high passives, a corner in no run, the chain peaked 1.02 dB at minimum gain with RPU at 3.7 um (0.99 dB by the review's reading, which takes the peak above 100 MHz); RPU at 2.5 um gives 0.94 dB there, and 0.99 dB at maximum gain is left (single-bench ac). Near minimum gain the weaker cross pair lowers stage 2's output level by about 40 mV at ss, 85 C, 1.08 V and 57 mV at 1.32 V, which the VGA stage 2 sheet's DC levels give. The band between the gain extremes at ss_hot, already short, lost another 8 MHz at 0.3 vdd in the review's run (passband_high_pins, listed).
- **Band at maximum gain lost to the cross pair change.** The wider bleeders (106 um) and the narrower cross pair (54 um) of stage 2 took about 1.3% off the upper corner at maximum gain, and typical transistors at 1.08 V (0.989 GHz at 27 C, 0.998 GHz at 85 C) and fast transistors with low passives at 1.2 V (0.986 GHz at -20 C, 0.994 GHz at 27 C) and at 1.14 V, 85 C (0.988 GHz) fell under 1.0 GHz. Undoing both brought back the peaking at maximum gain with high passives at 1.32 V: 1.08 dB with slow transistors at 85 C, 1.01 and 1.06 dB with slow and fast ones at -20 C. That peaking comes from stage 1, not stage 2: stage 1's own response peaks 1.7 to 1.8 dB at maximum gain at 1.32 V with the kit's wcs capacitors (1.3 to 1.6 dB at 1.08 and 1.2 V), 0.4 to 0.5 dB with typical and none with bcs, and stage 2's roll-off hides it at 1.08 V but not at 1.32 V. The cap_cmim corner (10% either way) moves the neutralization and coupling capacitors but not the transistor capacitance that they work against: slow transistors at 85 C, 1.32 V with high resistors and typical capacitors peaked 0.28 dB instead of 0.90 dB, and fast transistors at -20 C, 1.2 V with low resistors and wcs capacitors reached 1.137 GHz instead of 0.986 GHz. Stage 1's coupling capacitors are now 72 fF (96 fF before), its pair 124 um and its neutralization 71 fF; stage 2's pair is 104 um and its bleeders 100 um again. In single-bench ac runs of the chain (signoff sim, 0.4 pF) the five corners reach 1.005 to 1.015 GHz, every transistor corner at 1.32 V with high passives peaks 0.64 to 0.80 dB at maximum gain (0.74 to 1.03 dB before, sweep below), and the minimum gain at ss_hot is 57.75 dBOhm (57.54 before); the closing run's figures are in the README. Not kept, same bench: stage 2's bleeders at 100 um alone (0.996 GHz at ff, 85 C, 1.14 V, and 1.05 dB with sf at 85 C, 1.32 V, high passives); a supply sensor on the cross pair's gate bias, an NMOS on the output common mode mirrored into px, which with a diode under it drew more current with fast transistors at -20 C, 1.2 V (5.2 uA) than with slow ones at 85 C, 1.32 V (3.3 uA) and so weakened the pair where the band needs it; stage 1's cross pair at 46 um (minimum gain 58.21 dBOhm at ss_hot); stage 2's cross pair back at 60 um on top of the kept change (0.4% more band, but 1.084 dB at ss_cold, 0.33 vdd, and 2.29 dB for peaking_pins_high_passives). In make levels the narrower pairs cost a little distortion at ss_hot, 630 uApp: HD2 -29.23 dBc against the -30 dBc design target (-30.08 dBc before), HD3 -34.36 dBc and SNDR 27.92 dB; with stage 2's pair back at 110 um HD2 was -29.65 dBc, with stage 1's back at 130 um -29.28 dBc (single hd3_level runs). No row judges HD2.
- **Upper corner and peaking over a grid of crossings.** A sweep of 225 crossings, outside CI (tt, ff, ss, sf and fs, each with typical, low (bcs) and high (wcs) passives, at 1.08, 1.14, 1.2, 1.26 and 1.32 V and at -20, 27 and 85 C; signoff sim of the chain's ac deck at both gain extremes with 0.4 pF, on a scratch configuration that lists them, with the drawn TIA), gave on the cells of commit 41de0f2, the change above: peaking 0.80 dB at most (1.028 dB at ff, 85 C, 1.32 V, high passives, on the cells of bbfa323 before it); minimum gain under 58 dBOhm everywhere; maximum gain 75.75 dBOhm with sf, 85 C, 1.08 V and low passives (75.95 before), the only crossing under 76 dBOhm. The upper corner at maximum gain is under 1.0 GHz with fast transistors and low passives at 1.08 V (0.962 to 0.983 GHz) and at 1.14 V below 85 C (0.987 and 0.994 GHz), fs with typical passives at 1.08 V below 85 C (0.983 and 0.993 GHz), ss with typical passives at 1.08 V (0.965 to 0.970 GHz), and with low passives ss up to 1.26 V (0.898 to 0.983 GHz), tt up to 1.2 V (0.922 to 0.981 GHz), fs up to 1.32 V (0.902 to 0.999 GHz) and sf up to 1.14 V (0.947 to 0.979 GHz). Typical transistors with typical passives and every crossing with high passives hold at every supply and temperature. Before the change the same sweep also had typical transistors at 1.08 V, fast transistors up to 1.2 V below 85 C and 1.14 V at 85 C, fs and ss with typical passives up to 1.14 V, and with low passives ss, tt and fs up to 1.32 V and sf up to 1.2 V under 1.0 GHz.

## Gain control

- **Control port left open.** The first cut named the gain devices' gate node g inside the VGA cells while the cell's port was ictl, so nothing joined them. The controller's outputs sat at vdd and every pin voltage gave the minimum gain. The gate node is now the port itself.
- **Replica diode off its square law.** The plan took MV's conductance as 16 sqrt(2 K Ictl) with a diode of 1/16 of MV's width. At 40 uA that diode sits in weak to moderate inversion and MV reached about a third of the planned conductance, which would have cost about 3.6 dB a stage at maximum gain. Sizes now come from a sweep of stage gain against a forced Ictl on the whole chain: with MD at 1/160 of MV (1.5 um) and MV at 240 um, stage 1 gains 2.0, 4.1, 9.6, 12.9 and 14.9 dB at 0, 0.1, 1, 4 and 25 uA at tt.
- **Series resistor under the replica diode.** 2.6 kOhm between MD and the source midpoint spread the law but lifted the gate by Ictl times its value, to 0.98 V at 25 uA at ss_cold, which left 0.1 V for the controller's output at 1.08 V. It was removed.
- **Control current linear in the pin.** The first controller, a degenerated pair whose current follows the pin linearly, still left about 1 uA in both stages at a pin of 0 V, and the chain gave 72.3 dBOhm there at tt. MV's conductance is proportional to Ictl while it is in weak inversion, so a stage moves from 2 to 9 dB within the first 1 uA. Each stage now takes its current from an undegenerated pair in weak inversion, whose current is exponential in the pin below its threshold, and the pin is divided by 3 first.
- **Floor at 85 C.** The exponential tail of stage 2's pair and the mirrors' off-state leakage put 0.38 uA into stage 2 at a pin of 0 V at ss_hot (61.7 dBOhm against 58). A fixed 1 uA dead zone brought it to 57.99 dBOhm but made each stage turn on in a 7 to 8 dB step. Stage 2's floor now comes from a copy of its pair with the pin side at vss, one and a half times of which is taken from the mirror input, and a 0.4 uA sink on each output takes the leakage. With 60 nA sinks the minimum gain at ff, 85 C, 1.08 V with high resistors was 59.86 dBOhm; with 0.4 uA it is 54.80 (single-bench ac at that crossing).
- **Body effect under the bootstrap.** Holding the gate on the source midpoint m left HD2 at -29.6 dBc at mid gain in the review's stage deck (0.2 Vpp input, tt), because MV's threshold rises about 0.09 V a volt of m. A 0.1 pF capacitor from the gate to stage 1's input, which moves twice as far as m, adds the missing share. With it the chain gives HD2 -40.4 dBc for 590 uApp and -53.9 dBc for 206 uApp at tt, and -34.3 and -42.8 dBc for 1096 and 331 uApp at ff_cold (hd3 bench at gain 0.1 and 0.28, tones sized in the dark, first-cut tone fragment).
- **Upper corner between the gain extremes.** With the bootstrap alone the chain reached 0.958 GHz at tt and 0.884 GHz at ss_hot between the extremes. A stage at mid Ictl has neither the source zero that lifts the minimum gain nor the over-neutralization that lifts the maximum. A larger source capacitor (60 fF) lifted stage 2's mid gain 5% but peaked the minimum gain 0.95 dB at ss_hot. The kept fix is a source capacitance that joins as MV turns on: a capacitor from each source to a node of its own, and a switch between the two nodes with its gate on MV's gate. With 0.6 pF plates a 120 um switch gave 0.959 GHz at ss_hot with 0.94 dB of peaking at ss_cold, 24 um plates 0.968 GHz with 1.00 dB, a 60 um switch 0.92 GHz and a 90 um switch 0.944 GHz with 0.79 dB (band bench at ss_hot and ss_cold, with a 25 uA controller tail and 60 nA output sinks). With the final controller the 0.6 pF plates peaked ss_cold 1.06 dB and 0.43 pF plates 1.05 dB; the cells keep 0.43 pF and the 90 um switch.
- **Peaking where stage 1 turns on.** Stage 1 at the edge of turn-on keeps most of its source boost, which the minimum gain needs, while stage 2 already runs at high gain. At ss_cold the chain then peaks about 1 dB near a pin of 0.33 vdd (2.2 dB in stage 1 alone at 0.71 GHz). Stage 1's threshold at 0.25 instead of 0.28 vdd kept every sampled pin under 0.73 dB but took the band between the extremes to 0.929 GHz at ss_hot, and at 0.267 vdd the peak was back (1.07 dB). Taking stage 1's gain first and stage 2's last also kept the peaking under 0.73 dB, with 0.914 GHz at ss_hot. A smaller tracking branch in stage 1 alone (12 um plates, 60 um switch) gave 0.98 dB and 0.931 GHz. The thresholds stay at 0.18 and 0.28 vdd, with stage 2 first (band bench at the four locked corners for each).
- **Replica diode at 1 um.** MD at 1/240 of MV raised the maximum gain 0.4 dB and its band 1%, but the law then crossed states that peaked 1.4 dB at ss_cold. MD stays at 1.5 um.
- **Control current of 40 uA.** A larger controller tail raised the band at maximum gain by 0.4% and made one mid pin at ss_cold fail its operating point. The tail gives about 30 uA.
- **Bleeders in triode at a true 500 mVpp.** With the tone at 500 mVpp, HD3 at ff_cold and minimum gain was -28.7 dBc, with stage 2's bleeders 54 mV and stage 1's signal-side tail 55 mV into triode on the tone. The bleeders' room is the PMOS threshold less the Vgs of the NMOS level shift MF, so a wider MF gives more. MF at 200 um gave -32.1 dBc but lifted the minimum gain at ss_hot to 58.13 dBOhm, and at 150 um the figures are -30.7 dBc and 57.62 dBOhm (hd3 and ac at those corners). A PMOS diode as the level shift, which would have referred the room to the bleeders' own threshold, let the bleeders take the whole tail current at ss_cold and the minimum gain fell to 30.6 dBOhm.

- **Maximum gain.** The gate can now rise only to about vdd - 0.15 V at 1.08 V, against vdd when it sat on the pin, so the maximum gain fell about 0.9 dB (80.8 against 81.6 dBOhm at tt). MV at 240 um recovers part of it.

## Offset transconductor and common-mode servo

- **Servo OTA could not reach the tail gate.** A PMOS-input OTA sensing 0.24 V cannot drive its output above its own tail node (about 0.64 V), while the PMOS tail gate needs vdd - 0.55 V. The servo now drives an NMOS device whose drain current a PMOS mirror scales 1:27 into the tail, with an RC on the tail gate.
- **Tail out of headroom at ss_cold.** The TIA input sits at 0.60 V at ss_cold, so the steering pair must carry 1.5 mA. The 600 um tail fell to 0.085 V of Vsd, the servo railed and the servo loop gain collapsed. The tail is now 800 um.
- **Servo and offset loop interacting.** With the servo crossing near 80 kHz, in the offset loop's range, the chain response showed a 4 dB bump near 250 kHz. The servo OTA now runs at about 50 nA and crosses near 10 kHz.
- **Signal side that must sink current (ff, 85 C, 1.08 V, full light).** The TIA input is low there, so (Vin - Vout)/Rf is smaller than the average photocurrent and the source-only pair would have to take current out of the signal input. An NMOS device on ctrl with 1 kOhm of degeneration takes over as the PMOS side runs dry; it is off in the dark.
- **ctrl at the edge of the error amplifier's range.** After Rf became 1.4 times longer, ctrl sat at 0.10 V at ss_cold and 0.36 V at ff_cold in the dark with the replica gate's reference hung from vdd. The reference is now 25 uA into 7.8 kOhm to vss, which holds ctrl at 0.19 to 0.23 V in the dark at every corner.
- **Servo railed at ff, 85 C, 1.08 V, wcs.** There sref lies below vref even with no steering current. A fixed servo offset (the vref-side device twice as wide) settled it but cost 1.1% of upper corner at tt and 0.3 dB of HD3 at ff_cold. Three small devices now lower the setpoint only when the tail falls below about 0.1 mA; the servo settles there with a 31 uA tail and injects less than 1 nA at every other corner.
- **Sink railed ctrl at full light.** With 540 Ohm under the NMOS sink, 0.86 mA of light for 500 mVpp at ff, 85 C, 1.08 V, wcs railed ctrl at vdd. 270 Ohm settles it at 0.78 V.

## Error amplifier and offset loop

- **Offset grew with light.** A single-stage PMOS-input OTA cannot drive ctrl above about its input level plus Vsg (0.45 V at tt), so at 400 uA of light the loop ran out and left 36 mV. A two-stage version was tried first; the final cell is a symmetrical OTA whose mirrors reach from 0.1 V to vdd - 0.1 V.
- **Second stage at the wrong current density.** In the two-stage version the output device ran 100 times denser than its mirror load, which lifted the first stage's output and left 20 mV at ff, 85 C. Matching the densities fixed it.
- **Offset loop far too fast.** The Miller version's nulling resistor (109 kOhm) put a plateau of gm1 Rz under the loop gain, so it crossed at 350 to 800 kHz and the lower band edge reached 0.7 to 1.3 MHz. The same happened with rhigh degeneration between split tails, which the source capacitance bypasses above about 200 kHz.
- **Starved input pair at 85 C.** With 10 nA a side the offset reached 9 mV at ss_hot and the loop railed at ff, 85 C. The pair runs at about 35 nA a side.
- **Noise on ctrl.** With the steering pair's 2.2 mS, the total noise on ctrl becomes input current directly, so an RC or a small capacitor on ctrl costs about 0.1 uA (kT/C). The integrator capacitor itself (20 pF) sits on ctrl, which keeps its noise near kT/C of 20 pF. This and a pole of the second stage's output with its filter capacitor (a 4 dB bump near 250 kHz) are why the two-stage version was dropped.
- **DIBL in the mirrors.** The OTA's NMOS diodes sit at 0.13 to 0.22 V while their outputs see up to 0.8 V; at L = 4 um this gave 12 mV of built-in offset and a gain of 45. Longer mirrors fix both, but at L = 32 um and a few nA the mirror gates made a pole-zero doublet near 40 kHz, in the offset loop's crossover (phase margin 47 degrees at ff_cold). The final OTA runs its pair at 0.1 uA a side and takes one tenth to the output through equal 0.15 um fingers, with narrow PMOS mirrors: 48 to 50 dB of gain, 73 to 83 degrees of margin, 2 to 4 mV of built-in output offset.
- **Rise below midband read as out of scope.** With any second pole near the offset loop's crossover, the chain's response rises by 1/|1+T| just above the lower corner (4 dB near 250 kHz with the two-stage version, 0.7 to 1.6 dB with the first symmetrical OTA). It was first recorded and not listed, on the reading that peaking means above midband. The specification limits peaking with no band named, and for an equalizer a low-frequency bump is a long tail of intersymbol interference, so the figure now reads the whole sweep and the rise was removed at its cause (see the fast path below).
- **Servo setpoint.** Raising the setpoint to 0.28 V lowers the current through Rf and frees headroom for more degeneration, but gained only 0.004 uA of noise at ss_hot and made the ff, 85 C full-light case need more sinking. The setpoint stays at 0.24 V.
- **Mirror poles under the loop's crossover.** The chain rose 1.08 dB near 140 kHz at tt and 1.7 to 2.2 dB at ff_cold at maximum gain. With ctrl held by a source the response was flat within 0.15 dB, and with the servo held it kept its bump, so the rise was the offset loop's own 1/|1+T|. A weak-inversion mirror pole sits only C_int/(C_mirror Zt Gm_o) above the crossover whatever its current, 3.5 to 6 times here against about 30 needed. The crossover now comes from a mirror-free fast path (a small PMOS pair at 15 nA into a diode, coupled to ctrl through 5 pF), and the matched OTA sets only the DC, reaching ctrl through 2 MOhm and 10 pF. The worst rise left is 0.27 dB, at minimum gain at two hot crossings.
- **Slow path at full Gm.** Without its roll-off the slow OTA brought the rise back to 0.35 to 0.51 dB at tt and ss_hot, and halving the fast path, so that the slow path carried 0.7 of the Gm at the crossover, raised it to 0.4 dB at tt.
- **Starved slow OTA.** At 25 nA a side its NMOS diodes sat at 70 mV at ff, 85 C, and 0.3 nA of steering-gate leakage over 0.07 uS gave 7.3 mV of offset. It runs 0.1 uA a side with 1:20 mirrors, which gives 3.8 to 4.5 mV of nominal offset there. A 38 um2 PMOS output mirror at 5 nA lifted the minimum-gain response to 0.34 dB at ff, 85 C, so that mirror stays at 9.6 um2.
- **Narrow devices do not ratio.** A 0.15 um fast tail spread 3.4:1 over corners, a 0.15 um copy of the servo driver ran 4 to 8 times its share, and one 0.3 um finger against 0.15 um diode fingers ran 1:27 instead of 1:20. Long wide tails and equal finger widths fixed all three.
- **Output isolation.** rhigh of 100 kOhm into the fast pair and 400 kOhm into the slow pair took the amplifier's gates off the outputs, which moved the upper corner at tt and maximum gain from 1.0045 to 1.012 GHz. The amplifier adds 0.05% of the output noise power.
- **Loop order at minimum gain.** The plan kept the servo's crossover below the offset loop's. With the fast path the offset loop crosses at 0.1 to 1.4 kHz at minimum gain and the servo at 4 to 27 kHz, so the order holds at maximum gain only. The rise left at minimum gain (0.27 dB at ff_hot and ss_hot_low_res, against under 0.1 dB from the offset loop's gain alone) comes from the servo acting on the signal through sref near its own crossover. Both stay within the peaking row.

## Drawn TIA pair

- **Magic's w is per finger.** The schematic's w is the total width of an instance (w=10u ng=2 means 5 um fingers). Drawing Magic's w = 10 per finger doubled every transistor, which LVS caught, so the script draws 5 um fingers.
- **Empty EXTBlock.** Magic writes GatPoly only at the resistor heads and the body as PolyRes alone, so an EXTBlock grown from GatPoly and PolyRes came out empty. The GDS fix-up grows EXTBlock from PolyRes alone.
- **Metal2 under minimum area on rhigh heads.** The heads are 0.36 um wide, so a bare via stack left Metal2 below its minimum area (M2.d). A Metal2 pad was added.
- **Wiring capacitance on out_sig.** Full-height Metal2 on every transistor strip, the generator's default, put 119 fF on out_sig. Covering only the lower 40% of source strips and the upper 40% of drain strips cut it to 74 fF and raised the TIA's upper corner at tt from 2.55 to 2.62 GHz on its own bench.
- **Follower as a bench load.** Listing the follower cell with an empty layout in the TIA's analog configuration fails the row ("follower has no layout yet"), so the bench includes the follower's schematic netlist.
- **Row current in a thin source band.** A 0.9 um Metal3 source band cannot carry the 4.9 mA of M4 and M5. Metal5 plates over the rows, fed by Metal4 pieces, carry it.
- **Via3 wider than its wire.** A Via3 wider than the 2 um out wire on a resistor head gave M4.b spacing errors, so Via3 is limited to the wire width.
- **Feed piece drawn backwards.** A feed piece whose computed end fell before its start was drawn as a short piece across the vdd wire and shorted invert to vdd. It was removed.
- **Input landing beside CD.** On the replica side the input's 1.6 um wide Metal5 landing runs 2.8 um beside CD's Metal5 bottom plate. The kit asks 0.24 um there (Mn.e: beside a line wider than 0.39 um, over a run of more than 1.0 um), and the DRC decks that signoff runs do not report this space, so the script keeps it by placement: CD starts 0.8 um beyond RB's edge, 0.43 um from the landing.
- **Capacitors above 8 pF.** The kit's cap_cmim PCell stops at 8 pF (cmim_maxC in its technology file). The VGA's 16 pF tail-gate capacitor is two cells for that reason. C_int (20 pF), Cy (10 pF), the servo's 15 pF, the steering tail's and tail gate's 10 pF and ref_filter's 10 pF are single schematic instances above the limit, and each must be split when its cell is drawn.

## Verilog-A model

- **One threshold for both VGA stages.** The first gain law had one triode threshold for both stages. It fitted tt within 0.03 dB but stuck at its bounds at ff_cold, with 1.35 dB of error. Stage 2's source sits about 50 mV above stage 1's (sref2 against sref), so its device turns on later, and at ff_cold the two steps spread apart. Each stage now has its own threshold, and the law fits every corner within 0.06 dB over 13 pin voltages.
- **Poles linear in the degeneration.** A straight line between the pole figures at full gain and at no gain missed the dip of the upper corner between the extremes (0.85 GHz at tt, 0.7 V) and put the model's upper corner at maximum gain 4% low. The law now has a bow term, and the gain extremes weigh ten times more in its fit. The model's upper corner at maximum gain is within 0.6% of the transistors' at every corner.
- **Noise without a flicker term.** A white input noise with a rise at high frequency missed the chain's density by up to 11.6 dB, because flicker noise dominates below about 10 MHz (0.48 nA/sqrt(Hz) at 10 kHz, 11 pA/sqrt(Hz) in the passband at tt). The input noise now has a flicker corner.
- **Output noise counted twice.** The input noise was first fitted to the input-referred density at maximum gain, which already holds the output stages' noise, and the output noise from minimum gain was then added on top. The model's input noise came out at 0.488 uA against 0.383 uA at tt. Both are now fitted to output densities over |zt H| and each is taken off before the other's fit, in six rounds. The model gives 0.378 uA at tt.
- **Cubics taken in phase.** The two cubic terms are solved from HD3 at both gain extremes with both third harmonics taken in phase, which left the model 0.5 to 1.2 dB worse than the transistors. The targets are now corrected once by the model's own HD3 transient.
- **Lower corner proportional to the gain.** The offset loop's corner was first taken as proportional to the transimpedance, with one ratio from the geometric mean over the pin voltages. Half the pin voltages sit at minimum gain, where the ratio is lowest, so the model's corner at maximum gain came out 24% low at ff_cold (27.0 against 35.5 kHz). The corner now follows a power of the transimpedance (exponents 1.03 to 1.10), and the model gives 32.5 kHz there.
- **Transient record one step short.** The model bench's transistor tone saved from 10 ns and analysed two periods to the end, and the first saved point fell 6 ps after 10 ns, so the record was 9.994 ns long and the analysis stopped. It now saves from 9 ns.

## Attempts on rows still unmet

- **Input-referred noise (0.45 uA), now met.** Three attempts of the first round brought it from 0.90 to 0.495 uA at ss_hot (filters on the steering pair's gates, ctrl and the follower mirror, quieter peaking-path resistors, more current in the peaking path's second stage and the follower). At ss_hot the TIA's Rf, the steering pair and VGA stage 1 shared the rest. The fourth, Rf 1.4 times longer, put more of the transimpedance in the TIA and less DC current through Rf, and gives 0.419 uA at ss_hot in the closing run.
- **Maximum gain with slow transistors at 85 C and 1.08 V, now met.** 74.27 dBOhm when first run, 75.30 after the third VGA rework, 75.65 with the first-cut cells, and 77.90 dBOhm with low resistors (79.78 typical) once Rf was 1.4 times longer and the VGA's range was moved.
- **Upper corner with slow transistors, 85 C, 1.08 V and low resistors (crossing, 1.0 GHz), unmet.** Attempt 1, the VGA rework of the second round (bleeder gates from a follower, narrower pair, longer RS): 0.80 to 0.833 GHz at maximum gain. Attempt 2, stage 2 as its own cell with a narrower pair and gate resistors partly of rsil: 0.899 GHz. Attempt 3, the TIA's peaking path resized for bandwidth and the error amplifier's gates taken off the outputs: 0.934 GHz in the closing run. The locked corners reach 1.060 GHz and the other crossings 1.008 GHz or more. The low resistors lower every stage's load and gain-bandwidth at the slow, hot corner, and the VGA's gain spread (7.4 dB at maximum gain) stops more neutralization, which would peak the cold corners first.
- **Peaking with fast transistors, -20 C, 1.32 V and high resistors (crossing, 1 dB), now met.** Attempt 1, the VGA's output level fixed (R17): the corner simulates at all, with 1.92 dB at minimum gain and 1.63 dB at maximum gain. Attempt 2, gate resistors partly of rsil so that the shunt peaking falls when cold: 1.36 and 1.14 dB. Attempt 3, a smaller source capacitor in stage 1 (30 fF to 18 fF and 14 fF, single-bench ac runs at that crossing): 1.42 to 1.32 and 1.27 dB at minimum gain and unchanged at maximum gain, for 2% of the minimum-gain upper corner at ss_hot, so it was not kept. That round's closing run gave 1.42 and 1.17 dB. This corner has the most stage gain (84.8 dBOhm), so the peaking that the slow, hot corners need for their upper corner is largest here. Both crossing misses come back to the gain spread, which a bias making gm times the load a resistor ratio would narrow; that is a new bias scheme and is listed for its own review.
- **Upper corner with slow transistors, 85 C, 1.08 V and low resistors, after the gain-control rework.** The rework lowered it from 0.934 to 0.896 GHz (closing crossings run). The gate of the triode device now stops near vdd - 0.15 V instead of at vdd, and the chain lost about 0.7 dB of gain and 3% of band at maximum gain with it. The same cause takes ss with typical resistors (0.965 GHz), ff, 85 C with low resistors (0.979 GHz) and fs (0.974 and 0.999 GHz) under the limit. The cross pair change took 1% more off the band at maximum gain, and its closing run gave 0.884 GHz at ss, 85 C, 1.08 V with low resistors. The change of stage 1's coupling capacitors and both pairs (VGA notes) gives 0.904 GHz there in the closing run of 41de0f2, and 0.970 to 0.983 GHz at the other crossings that fail; fs at 85 C now holds (1.002 GHz).
- **Peaking with fast transistors and high resistors, after the gain-control rework.** 1.84 dB at -20 C, 1.32 V and 1.28 dB at 85 C, 1.08 V, both at minimum gain (closing crossings run), against 1.42 and 1.00 dB before. The gain device's gate now follows the source midpoint, so its overlap capacitance, and the switch of the tracking capacitance, add to the source boost at minimum gain. The weaker cross pair near minimum gain (see the VGA notes) brought them to 0.46 / 0.88 dB and 0.32 / 0.57 dB at the gain extremes in the closing run.
- **Upper corner between the gain extremes (13 pin voltages, 1.0 GHz), unmet.** Attempt 1, the bootstrapped gain device alone: 0.884 GHz at ss_hot and 0.958 GHz at tt. Attempt 2, the gain-tracking source capacitance with a 120 um switch: 0.959 GHz at ss_hot, with 0.94 dB of peaking at ss_cold. Attempt 3, its size and the thresholds traded against the peaking (24 um plates, 60 and 90 um switches, stage 1's threshold at 0.25 and 0.267 vdd, the stage order swapped, a smaller branch in stage 1): 0.914 to 0.968 GHz at ss_hot, each either with peaking near 1 dB at ss_cold or with less band. That round's closing run gave 0.941 GHz at ss_hot, 0.25 vdd, and 0.969, 0.997 and 0.997 GHz at ss_cold, tt and ff_cold. After the cross pair change the closing run gave 0.933 GHz at ss_hot, 0.33 vdd, with 15 of 52 values under 1.0 GHz, and after the change of stage 1's coupling capacitors and both pairs the closing run of 41de0f2 gives 0.955 GHz there, with 7 of 52 values under 1.0 GHz.
- **Peaking between the gain extremes (13 pin voltages, 1 dB), unmet.** The attempts are those of the upper corner above, which trade the two rows against each other; the settings that kept every sampled pin under 0.73 dB (stage 1's threshold at 0.25 vdd, or stage 1 first) cost 2 to 4% of band between the extremes. That round's closing run gave 1.016 dB at ss_cold, 0.33 vdd, the closing run after the cross pair change gave 1.035 dB there, and the closing run of 41de0f2, after the change of stage 1's coupling capacitors and both pairs, gives 1.001 dB.
- **HD3 at sf, -20 C, 1.08 V, minimum gain, now met.** -26.05 dBc at 500 mVpp with MF at 100 um, -28.74 dBc at 200 um, -27.70 dBc at 150 um (that round's closing crossings run). A PMOS diode as the level shift failed (see the VGA notes). With the cross pair at 40 to 60% of its current at minimum gain the bleeders keep more room on the tone, and the closing run gives -30.59 dBc there and -33.94 dBc at ff, -20 C, 1.32 V with high resistors (-29.998 dBc before).
- **Peaking between the gain extremes with high passives above 1.08 V (crossings row peaking_pins_high_passives, 1 dB), unmet.** The pin sweep at the slow corners above 1.08 V and at ff, -20 C, 1.32 V with high passives peaks up to 2.26 dB (ff_cold_high_res, 0.42 vdd, closing crossings run) and 2.17 dB at ss, -20 C, 1.32 V, where stage 1 turns on with its source boost while stage 2 runs at high gain. This is the case of peaking_pins grown with the supply and the high passives, and it peaked as much before the cross pair change (1.93 dB at ss, 85 C, 1.32 V, 0.3 vdd in the review's runs). The change of stage 1's coupling capacitors for the band at maximum gain (VGA notes) lowered it to 2.16 dB at ss, -20 C, 1.32 V and 2.14 dB at ff, -20 C, 1.32 V (closing crossings run of 41de0f2). No attempt aimed at it has been made yet.

## Testbenches

- **Operating points with the gain controller.** Source stepping alone (the fixture's `noopiter gminsteps=-1`) failed in the closing CI run's first pass at ss_cold in tia_stab and in one tt mismatch sample of the offset bench, and the transient fallback left ctrl railed, so those runs gave no figure. Gmin stepping first, then source stepping (`noopiter` alone), reaches the settled point in both (ctrl 0.200 V and 0.204 V), at 7 to 12 s an operating point there.
- **Tone sized in the dark.** The hd3 bench sized its tone from the transimpedance at 200 MHz in the dark, and the light then moved the chain, so the output reached 455 mVpp at ff_cold. The tone is now sized at the lit point and iterated on the transient until the smaller of twice the fundamental and the peak to peak is 500 to 505 mV, usually in two or three transients.
- **Pin search that stood still.** The first pin search of hd3_level interpolated between transients on one side of the target only and ran the same pin again and again at ff_cold, 80 uApp, so it gave no figure. The search now bisects on the small-signal gain until a transient stands on each side, then interpolates in dB, kept a tenth of the bracket from either end; it converges in four transients there.
- **Saving one device probe.** Naming a `save @...` probe stops ngspice from saving every node, and a device probe left out of the save list reads back as its present value, a scalar, so a measure over it read 0. The tone decks save all as well, and margins.inc indexes every probe over the whole run, which fails on a scalar.
- **Transient start away from the checked point.** In one exploratory gain-step run at ss_cold the transient solved its own starting point, source stepping failed, and the pseudo-transient settled on a railed offset loop that the op before it had not. The gain-step deck compares the transient's first point with the checked op and prints no figure when they differ.
- **Level runs not found.** The hd3_levels row adds cpd to signoff's run-folder names (tt_cpd_4e-13_ipp_8e-05), and the first levels script looked for tt_ipp_8e-05, so `make levels` reported every run missing. The script reads the input level from any folder name that carries it.
- **Photodiode source injecting in loop-gain runs.** The fixture's photodiode carries AC 1, which corrupted Tian's two runs (loop gain near 0 dB). The loop decks zero it first.
- **ngspice vectors live in their plot.** A value computed after `op` is gone after the next analysis, and `meas` does not take `v(a,b)`. Values that cross analyses are kept in `set` variables, and differences are formed with `let` first.
- **Lit operating points not checked.** The offset, hd3 and func benches moved to the light with a second operating point (or the transient's own) that no settle check looked at. Each lit point is now an explicit `op` passed through the same check before any figure.
- **Stand-in cells in a scratch run.** One loop study ran against placeholder cells because an environment variable did not carry over between shells, which showed a railed servo that the real cells do not have. Runs now name their netlists explicitly.
- **Indexing an operating-point value.** The offset bench now takes its lit point from the first sample of its drift transient, and a first version indexed every probe in the shared settle fragment ([0]). ngspice refuses to index the scalars of an op plot ("indexing a scalar"), so every run failed. The fragment now takes all four probes from its caller, and only the offset deck indexes them.
- **CI time with the drawn TIA.** The extracted TIA keeps every finger as its own device, about 270 against 30 in the schematic, and each chain run became about three times slower. `.ci/run` took 35.5 min on two cores. The offset row's 160 runs were half of it. The offset bench now uses its transient's own operating point instead of a separate op, with 100 ns at a 5 ns step for the drift check, and hd3 and func run at 20 ps; the same run then took 29 min 17 s. Each shortened transient was checked against the old step on one or two runs (HD3 within 0.01 dB, swing within 0.1 mV, drift under 1e-5 mV).
- **CI time with the model bench.** The model bench adds 13 ac sweeps, two noise runs and two tone transients of the whole chain at each corner. Every operating point of the chain benches took about 2.5 s, mostly in dynamic gmin stepping after plain Newton failed. Source stepping alone (`noopiter gminsteps=-1` in the fixture) reaches the same point, within 1e-8 V, in about 1.4 s on average over the four corners at both gains. The worst figure of every locked row is the previous closing run's, to the digits that the README gives. With the model bench, `.ci/run` on a clean clone took 24 min 4 s on two cores (taskset -c 0,1), against 29 min 17 s before this round without it.
- **Gain law fit at tt.** The model bench's fit of the gain law took 110 s at tt, against under 1 s at the other corners, because some of its 18 starts wandered for up to 4000 evaluations. Each start now stops at 400 evaluations with tolerances of 1e-10, which takes 13 s and finds the same law (0.018 dB worst error). The clean-clone CI run before this change took 25 min 44 s on two cores.
- **A deck line that ngspice cannot read.** ngspice drops such a line with a warning ("... is not a valid resistor instance line, ignored!") and runs the rest, and exits with 0. A test of the model bench's runner found that its decks would then pass. The runner now fails on any warning of a line ignored, as on an error line.
- **CI time with the rows between the gain extremes.** The band rows add 18 ac runs a corner, hd3_levels a pin search with two to four transients and a .noise a run, and every hd3 tone now takes two or three transients. `bash .ci/run` on a clean clone took 17 min 39 s on the 8-core machine (b601a7a, and 17 min 37 s for a480e60 with the same figures); it was not run on two cores, where the previous round took about 2.5 times its 8-core time, which would pass the 30-minute aim.
