# freqgain design

This guide explains how the circuit works and why its devices have the sizes they have. Figures come from `signoff sim` runs at tt (1.8 V, 27 C) unless a corner is named. Every analog block is drawn by its own script in layout/, and every whole-circuit figure below simulates the six extracted netlists. Only the sky130_fd_sc_hd input buffers of the level above (fg_analog) and its estimates of the wires between blocks remain schematic. The gm/ID tables that the sizes come from are made by `make gmid`. The gain ranges (see Gain ranges) are simulated from schematics only so far. The drawn fg_core and fg_dac have them (see Layout), but the extracted figures of the other sections still belong to the single-range circuit of commit ad1399f.

## Transconductor

Each half of fg_core is one branch of "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II, Fig. 1. The triode device M1 (nfet_01v8_lvt, nine matched units that together make 12/0.5, see Gain ranges) has VC on its gate and its source at VSS. The follower M2 (nfet_01v8_lvt, 144/0.5) takes the input on its gate, drives the drain of M1 from its source and delivers the signal current at its drain, which is the output. M2 sits in its own isolated p-well with the body tied to its source, so it has no body effect.

The branch transconductance is gds1 times the follower gain Af = gm2 / (gm2 + gds1), where gds1 is set by VC. At code 31 a branch carries 0.34 mA, gds1 is 3.4 mS, gm2 is 5.7 mS and Af is 0.62, so the transconductance is 2.1 mS. The two branches are independent (a pseudo-differential pair), so nothing subtracts from that transconductance. Input-referred noise is 7.1 nV/rtHz at 1 MHz, mostly from M1 and the loads (schematic operating point, noise from `.noise` with every block extracted).

Each output carries a res_high_po load RL of 5.8 kOhm to the midpoint VMID, which gives 20.0 dB at code 31 and a 27.4 MHz bandwidth with the 1 pF load. The loads are in parallel with PMOS current sources (pfet_01v8_lvt, 120/2) that carry the branch current, since RL carries no common-mode current. Their width keeps VDSAT near 0.5 V at ff, 85 C, so at 1.71 V they stay saturated with 0.85 V across them and shunt RL with only 18 uS.

The follower source voltage sets how much transconductance a branch gets for its current, because gds1 is close to the branch current over VSN. VSN sits near 90 mV at code 31, and M1 is wide enough (12/0.5) to carry 0.34 mA there, so the channel reaches 20 dB with a 5.8 kOhm load. That gives 7.1 nV/rtHz and 27.4 MHz at tt against the stretch targets of 8 nV/rtHz and 25 MHz, at 1.53 mW. The wider M1 also lifts the low codes more than code 31, which the shorter first string segment takes back (see Gain control).

The input common mode VS is taken between two 20 kOhm res_high_po sense resistors from INP to INN. A diode-connected replica of M2 (5/0.5, its own p-well) on an 8.7 kOhm resistor, fed 10 uA by fg_bias, sets VCMI = VGS(M2) + 87 mV at the current density of code 31. The driving stage holds its output common mode at VCMI, so the source voltage VSN of the followers stays near 90 mV at code 31 over process and temperature.

The follower source sits only 0.09 to 0.17 V above VSS (code 31 to code 0), so a common-mode error of the driver is a large share of it, and the gain follows. With the driver 25 mV above VCMI, code 0 rises by about 2.4 dB and code 31 by about 0.3 dB (tt). This is inherent in a follower over a triode device and was not reduced. Instead the string puts code 0 low enough that the window of plus or minus 25 mV, which the interface allows, holds both gain rows at both supply edges (the project rows `gain_max_edges` and `gain_min_edges`).

## Load current and output common mode

The branch current runs from 71 uA at code 0 to 336 uA at code 31. A sixth-scale replica of one branch (M1R with VC on its gate, and M2R 24/0.5 with VS on its gate) feeds the PMOS diode that sets VCP (20/2, in the 10 um fingers of the loads), and the loads mirror it six times. The loads therefore carry the branch current at every code without a control loop. M1R holds a sixth of each gate group of M1 on the same gate nets, built from M1's own 1.33 um fingers, and a sixth of the current floor, so the loads follow the branch in every range (see Gain ranges).

fg_cmfb trims what the replica misses. A degenerated lvt NMOS pair (8/2, 36 kOhm between the sources) compares VMID with VDD/2 from a res_high_po divider, and a symmetrical mirror output pushes or pulls up to 6 uA at VCP, centred at zero. The mirror diodes are pfet_01v8_lvt 8/2, so they need only about 0.5 V and leave the pair's drains above its sources at 1.71 V. Eight gate capacitors (20 pF) sit on VMID, which carries no differential signal, so the output common mode is the dominant pole of the loop and the replica diode is the second. The loop has at least 56 degrees of margin over codes 0, 16 and 31 at every corner (the `cmfb_stb` bench, 56.8 degrees at ff, code 0). The replica diode is the second pole, so the loads keep L = 2 um: at 3 um their gate capacitance on VCP took the margin at ff, code 0, to 45 degrees (see Design failures, Stretch rows).

The replica's error is largest at the low codes, where M1 sits near the edge of triode and a threshold offset between M1R and M1 is a large share of its overdrive. The four-finger replica halves that offset against a single finger, and the trim's doubled range and transconductance halve what is left at VMID. The output common mode sits within 25 mV of VDD/2 over every corner, supply edge and common-mode edge, and within 54 mV over 10 mismatch samples at tt (worst code, the `ac` and `offset` benches). A detector on VMID pulls VCP down while VMID is under about 0.45 V, so the outputs cannot rest near VSS with the trim starved.

## Common-mode and supply rejection

The output common mode is held at VDD/2 from a divider on VDD, so the supply reaches it by design, at -4.2 to -5.1 dB at 1 MHz over tt, ss and ff and codes 0 and 31. The two branches are independent, so an input common-mode signal or a supply ripple moves both outputs alike and reaches the differential output only through the mismatch between the branches. Over 10 mismatch samples at tt the worst sample carries the input common mode to the differential output at -17.2 dB at code 0 and -24.5 dB at code 31 (44 dB under the gain of code 31), and the supply at -47.3 dB and -50.3 dB. These figures come from the `rejection` bench in the sign-off run that the datasheet names, with every analog block extracted. Without mismatch the input common mode reached the differential output at about -70 dB in an earlier `signoff sim` run (commit 41bebbd, before M1 was widened).

## Gain control

fg_dac holds a string of res_high_po segments (5.73 um wide) that carries 20 uA from TOP to one sink at its bottom. fg_vcbuf, a two-stage Miller amplifier with an lvt PMOS input pair, drives TOP so that the tap selected by the code sits at VS. VC is a string node 750 ohm below TOP and above every tap, so VC - VS is 20 uA times the resistance from VC to the selected tap. No switch carries DC current, and an offset of fg_vcbuf moves every code alike.

The input pair of fg_vcbuf is 40/1 in eight fingers, which brings its offset from 7.8 mV to 3.2 mV (standard deviation over 10 mismatch samples at tt, schematic). A standard-threshold pair would halve it again for the same area, but at ss and 1.71 V its tail source ran out of headroom (see Design failures). The wider pair loads the tap tree, so the Miller capacitor is 3.3 pF, which keeps 56.8 degrees of margin at ff on the extracted blocks.

Every code has its own tap, set for its gain range, and the taps of the three ranges interleave along the string (see Gain ranges). The taps are numbered in string order, so VC - VS rises with the tap select, and the range decoder maps each code to its tap. The shortest segment is 0.8 um, the shortest that passes Magic's check of the resistor's width. The tap tree is a binary tree of lvt transmission gates, one 2:1 selector a node. The string current comes from the constant-gm bias, I = 1/(K R^2), so K1 I R RL is a ratio of like devices. That ratio sets the gain only where VC - VS makes up most of M1's margin from the edge of saturation, and the ranges raise that margin at code 0 from 14 mV to about 130 mV (see Gain ranges).

With one range, the gain of the low codes moved widely with process, temperature and mismatch. In the sign-off run of commit de7378d (every analog block extracted) code 0 gave -10.00 dB at ss, -6.75 dB at tt and -2.69 dB at ff, and -13.67 to -1.13 dB with the supply and common-mode edges. Its margin was 14 mV at tt, of which VC - VS was 2.3 mV, so a few millivolts of threshold mismatch between M1 and M2, of offset in fg_vcbuf or of error in the replica that sets VCMI moved it by a large share. The figures of the three ranges are in Gain ranges.

The `spread` bench (`make spread`) finds where the mismatch spread comes from. On the schematics at tt it moves the threshold of every transistor and the resistance of every res_high_po resistor in fg_core, fg_cmfb, fg_dac, fg_vcbuf and fg_bias by one standard deviation of the kit's mismatch, one device at a time, and adds the gain changes in quadrature. It knows only the kit's threshold and sheet-resistance mismatch. Its run of commit 5b15f7c, with one range (build/signoff/spread.tt at that commit), predicted 0.30 dB at code 31 and 1.14 dB at code 0. Ten mismatch samples of the same schematics at tt give 0.35 and 1.21 dB (the `offset` bench with `--schematic`, run build/signoff/offset_schematic.tt of the same commit), and of the extracted blocks 0.23 and 0.73 dB (sign-off run of commit de7378d), but ten samples leave a standard deviation uncertain by about a quarter.

| Block | Code 31 (dB) | Code 0 (dB) |
|---|---|---|
| fg_bias | 0.29 | 0.68 |
| fg_vcbuf | 0.03 | 0.75 |
| fg_core | 0.05 | 0.53 |
| fg_dac | 0.05 | 0.00 |
| fg_cmfb | 0.00 | 0.01 |
| All, in quadrature | 0.30 | 1.14 |

At code 31 the spread is that of the bias current. The string current is a copy of the constant-gm reference, whose current moves with the threshold difference of XMN1 and XMN2 against the 114 mV across XRB and with the mirror XMP1 and XMP2. One sigma of each moves code 31 by 0.21, 0.11, 0.08 and 0.13 dB, because VC - VS follows the string current. The offset of fg_vcbuf (3.2 mV) moves code 31 by only 0.03 dB, so bringing it to 2 mV would not bring code 31 under 0.2 dB. A reference with four times the area in XMN1 and XMN2 would halve their share, and more voltage across XRB would lower all four. Both change the start-up of fg_bias, which the `startup` bench holds. At code 0, fg_vcbuf's input pair and loads, the reference, and the VCMI replica XMR and M1 in the core share the spread, and only more margin at the low codes reduces it.

The bench also reads the transfer from the input common mode to the differential output at code 0, as a complex number for each device, and adds those in quadrature. Its run on the schematics of the third attempt on fg_bias (Design failures, Gain ranges), with the gate groups of M1 (build/signoff/spread.tt, 211 devices in three decks, 10 minutes on three cores) predicts a gain spread of 0.13 dB at code 31 and 0.34 dB at code 0. At code 0 fg_bias gives 0.24 dB, fg_vcbuf 0.20 dB, fg_core 0.13 dB and fg_dac 0.08 dB, and at code 31 fg_bias gives 0.11 dB. The common-mode transfer comes to -38.5 dB at code 0, all of it from fg_core (M1's first group and the PMOS loads, see Design failures, Gain ranges), and every other block stays under -130 dB.

One sink sits at the bottom of the string, below the deepest tap (code 31). With the shallowest tap (tap 0, code 11) selected, the bottom sits about 0.37 V under VS. The string's diode and the sink therefore run deep in weak inversion (0.042 uA/um, nfet_01v8 at L = 1 um), where the gm/ID tables give a saturation voltage of 44 mV at tt and about 50 mV at ff, so the sink keeps its current with VS down to about 0.42 V (finding R10).

## Gain ranges

M1 is built from nine matched units in three gate groups, and the 32 codes fall into three ranges that switch groups on. The ranges differ by 9.5 dB by count of identical units, so each range spans its ten or eleven codes with VC - VS between about 0.17 and 0.55 V. At code 0 M1 therefore sits about 130 mV above the edge of saturation, where the single-range circuit had 24 mV, and the input that code 0 takes at -40 dBc grows tenfold.

| Range | Codes | Groups on | Units | G2EN | G3EN | Current floor | VCMI |
|---|---|---|---|---|---|---|---|
| A | 0 to 10 | G1 | 1 | low | low | on | +50 mV |
| B | 11 to 21 | G1, G2 | 3 | high | low | on | +50 mV |
| C | 22 to 31 | G1, G2, G3 | 9 | high | high | off | as at code 31 |

A unit is three 4/0.5 devices in series, each of three 1.33 um fingers. It has the W/L of one pair of fingers (8/3) on 6 um2 of gate, so its threshold sigma is about 2.2 mV, where a single finger would have about 6.7 mV. Nine units make the 12/0.5 of M1 at code 31, so code 31 keeps its current, its gain and its bandwidth. G1 sits on VC in every range. G2 and G3 take VC through an lvt transmission gate while their enable is high, and a switch holds their gates at VSS otherwise, so an off group carries no current and does not load VC. fg_core makes the complements of G2EN and G3EN itself. The enables and the tap come from the range decoder (see Range decoder).

In ranges A and B a current floor of 5 uA sinks from each follower source. It mirrors the string's diode in fg_dac through the new IBIAS port of fg_core, at the same 0.042 uA/um in weak inversion, so it stays saturated down to about 50 mV (44 mV at tt from the gm/ID tables). Its gates stay on IBIAS, and a minimum switch in each drain, driven by the complement of G3EN, opens it in range C, so code 31 draws what it drew before. A switch on the gates instead would share their charge with IBIAS, the gate of the string's sink, at every change out of range C (Design failures, Gain ranges). The branch carries a few times less current in ranges A and B than at code 31 for the same VC - VS, so the follower's VGS is smaller and its source sits higher. At the bottom of range B the sources were still only about 0.13 V over VSS and limited the input first. A 5 kOhm segment under the VCMI replica therefore lifts VCMI, VS and the follower sources by 50 mV in ranges A and B, and a switch shorts it in range C. VC - VS does not change with it. Note that VCMI steps by 50 mV at a change between ranges B and C, which the driver follows as a common-mode step.

The load replica holds a sixth of each gate group on the same gate nets (G1 as six fingers in series, G2 as three, G3 as one unit) and a sixth of the floor, so the loads carry the branch current in every range and fg_cmfb still trims only the mismatch. The output common mode stays within 25 mV of VDD/2 over the 32 codes at tt, ss and ff, and within 33 mV over 10 mismatch samples at tt.

Each range has its own taps on the string. They were set from the gain of the core against VC - VS, measured in each range with VC - VS forced and swept from 60 to 650 mV at tt (a deck outside the project, with fg_bias, fg_core and fg_cmfb as schematics), and then corrected once from the gains that the `ac` bench printed at tt. The steps are 0.81 dB inside a range and 1.65 dB and 1.6 dB across the two boundaries at tt. The bottom of each range loses more gain than the top of the range below at ss and with the driver's common mode low, and with these steps the gain still rises by at least 0.55 dB a code at ss and ff at both supply edges and both common-mode edges (see Design failures, Gain ranges). The taps of the three ranges interleave along the string, and nine pairs lie closer than the shortest segment, which moves the lower tap by up to 2 mV.

The figures below are from the sign-off run of commit 0b860e5 (build/signoff/freqgain), with all six analog blocks drawn and extracted. The mismatch figures are from 30 fixed-seed samples at tt.

| Figure | Corner | Value |
|---|---|---|
| Gain at code 31 (dB) | tt, ss, ff | 19.96, 19.63, 20.03 |
| Gain at code 0 (dB) | tt, ss, ff | -6.90, -8.93, -4.97 |
| Smallest to largest step, and steps 10 to 11 and 21 to 22 (dB) | tt | 0.67 to 1.57; 1.57 and 1.55 |
| Smallest to largest step, and steps 10 to 11 and 21 to 22 (dB) | ss | 0.63 to 1.07; 0.63 and 0.86 |
| Smallest to largest step, and steps 10 to 11 and 21 to 22 (dB) | ff | 0.56 to 2.50; 2.50 and 2.29 |
| Gain at code 31 and code 0 at the supply and common-mode edges (dB) | every corner | 19.05 to 20.42; -9.44 to -4.80 |
| Largest distance from the stated line (dB) | tt, ss, ff | 0.64, 2.33, 1.63 |
| Bandwidth at code 31 (MHz) | tt, ss, ff | 27.2, 24.1, 31.6 |
| Noise at code 31 and 1 MHz (nV/rtHz) | tt, ss, ff | 6.29, 6.44, 6.52 |
| Power at code 31 (mW) | tt | 1.524 |
| THD at 0.5 Vppd out, code 31 (dBc) | tt, ss, ff | -66.2, -67.4, -59.4 |
| Wake with a code change (us) | tt, ss, ff | 1.0, 1.4, 0.6 |
| Input for -40 dBc at code 0 (Vppd) | tt, ss, ff | 1.30, 0.58, 1.03 |
| Input for -40 dBc at code 10 (Vppd) | tt, ss, ff | 0.68, 0.57, 0.90 |
| Input for -40 dBc at code 11 (Vppd) | tt, ss, ff | 0.52, 0.56, 0.65 |
| Input for -40 dBc at code 21 (Vppd) | tt, ss, ff | 0.48, 0.46, 0.44 |
| Gain sigma at codes 0, 10, 11, 21, 22, 31, 30 samples (dB) | tt | 0.65, 0.45, 0.51, 0.37, 0.43, 0.30 |
| Common-mode rejection, worst of 30 samples, codes 0 and 31 (dB) | tt | 20.2, 43.0 |
| Range step: within 0.1 dB after (us), largest error (dB), common-mode excursion (mV) | tt, ss, ff, three steps | 0.26 to 0.42; 2.2 to 8.2; 226 to 551 |

Against the single-range circuit (sign-off run of commit de7378d), code 0 now takes 1.30 Vppd for -40 dBc at tt instead of 0.12 Vppd, spans -8.93 to -4.97 dB over the corners instead of -10.00 to -2.69 dB, and spreads 0.65 dB over 30 samples instead of 0.73 dB over 10. The noise at code 31 falls from 7.13 to 6.29 nV/rtHz at tt, because M1 has nine times the gate area and less 1/f noise, and the power at code 31 is 1.524 mW at tt. The bandwidth at code 31 is 27.2 MHz at tt against 27.4 MHz before, still over the 25 MHz of the stretch row, because the grouped units, their gate tracks and the floor add capacitance at the follower sources.

Five aims are missed, and each stands in signoff/pending with its attempts (Design failures, Gain ranges). The boundary steps leave 0.5 to 1.2 dB (1.57 dB at tt, 2.50 dB at ff), because the bottom of each range moves over the corners and with the driver's common mode differently from the top of the range below, and the taps keep the gain monotonic at the cost of the larger steps. For the same reason code 0 lies 2.33 dB from the stated line at ss (2.84 dB with the edges). The gain spread over mismatch misses 0.2 dB at every code. The input common mode reaches the output 20.2 dB under the gain of code 0 in the worst sample, against 40 dB. Code 21 takes 0.48 Vppd at tt, because the output swing limits it as at code 31.

A code step across a range boundary is not one event. The new group's units turn on at the old range's VC, and the gain stays off until fg_vcbuf has moved VC to the new tap. The `range_step` bench puts the gain within 0.1 dB after 0.26 to 0.42 us, against 0.5 us, with errors of 2.2 to 8.2 dB and output common-mode excursions of 226 to 551 mV before that.

The string current from fg_bias scales every VC - VS, so its spread from sample to sample sets most of the gain spread, and in ranges A and B the gain follows it by more than one to one. Three attempts enlarged the constant-gm pair and the mirrors of fg_bias and degenerated the mirrors, as far as the bias start-up allows (Design failures, Gain ranges). None is in the product: the third, the best, costs the 1 dB margin of the maximum gain at the edges, and fg_bias would have to be redrawn. The table gives the standard deviation over 30 fixed-seed samples of the `gain_spread` bench at tt with every block as a schematic (`signoff sim signoff/freqgain.toml gain_spread --corner tt --schematic --samples 30`), for commit 0a77cc9 (the product's fg_bias) and for the third attempt.

| Code | 0 | 10 | 11 | 21 | 22 | 31 |
|---|---|---|---|---|---|---|
| Gain sigma, commit 0a77cc9 (dB) | 0.82 | 0.54 | 0.68 | 0.46 | 0.57 | 0.37 |
| Gain sigma, third attempt on fg_bias (dB) | 0.40 | 0.23 | 0.32 | 0.19 | 0.26 | 0.16 |

With the third attempt, the bias start-up is 0.71 us (`startup`), the wake 1.0 us (`wake`) and the wake after a code change 1.0 us (`wake_change`), all at ss. At ff the start-up is 0.42 us, the wake after a code change 0.6 us and the power-down current 0.24 uA at 85 C (`pd`). The `ac` bench meets every row at tt, ss and ff, with code 31 at 19.90, 19.49 and 19.97 dB, code 0 at -6.70, -8.73 and -4.82 dB and every step at least 0.55 dB. At the edges (`ac_edges`) code 31 gives 18.91 dB at ss, 1.71 V and the driver 25 mV low, and code 0 gives -4.67 dB at ff, 1.89 V and the driver 25 mV high. The larger pair in fg_bias tracks the core's lvt devices less closely, so the bias current moves 2 to 3 % further over the corners than before (7.56 uA at ss and 16.36 uA at ff for 10.39 uA at tt), and code 31 at ss sits about 0.2 dB under the 19.72 dB of commit 7ff82f4. The worst sample's common-mode rejection reads 23.0 dB at code 0 and 46.1 dB at code 31, against 23.0 and 39.2 dB at commit 0a77cc9. fg_bias takes no part in it, and the difference at code 31 comes from the mismatch draws, which the seven added resistors move among the devices.

The `model` bench carries the three ranges (see Model). The taps are numbered in string order, so the one row of signoff/fg_dac.toml, dac_monotonic, sees VC - VS rise with the tap select, where in code order it fell by about 0.24 V at each range boundary (see Design failures, Gain ranges).

## Input range

Each follower copies its half of the input onto the drain of M1 with the gain Af, so a differential input of u peak moves each drain by Af u/2. Two edges bound that movement. Upwards, M1 leaves the triode region. In the model's strong-inversion law its margin is gds1/K1 = VC - VT1 - n VSN, so the input per side can reach about that margin over Af. Downwards, the follower's source meets VSS, which happens at VSN/Af per side. At the low codes VC sits only millivolts above VS, and M1's margin is much the tighter of the two. From code 24 up the floor is the closer edge, but the output limits first.

The `range` bench measures the largest differential input (Vppd of the driver ahead of its 50 ohm resistors, as the `thd` bench drives it) for -40 dBc THD at 2 MHz, on the whole circuit with every block extracted. It steps one tone through 11 levels 3 dB apart from 0.05 to 1.6 Vppd, then runs three levels inside the first 3 dB step that reaches -40 dBc and interpolates THD in dB. Each level is held for half a cycle to settle and one cycle that is measured, and the time step is capped at 8 ns. A 6 us tone at a fixed amplitude with a 2 ns step, at the inputs found at codes 0 and 31 (tt), gave -39.99 and -40.01 dBc. With the three corners side by side, one corner took 2 min 45 s on one thread, and up to 4 min on a machine busy with other runs. The bench therefore runs in CI, at every corner, with one reported row a code.

The margins below come from the model that the `model` bench fitted at tt, and the inputs from the `range` bench at tt, ss and ff, both in the sign-off run that the datasheet names (every block extracted).

| Code | VC - VS (mV) | gds1/K1 (mV) | Af | VSN/Af (mV) | Input tt (Vppd) | Input ss (Vppd) | Input ff (Vppd) | Output tt (Vppd) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.3 | 14.2 | 0.95 | 179 | 0.117 | 0.100 | 0.185 | 0.056 |
| 8 | 36 | 35 | 0.91 | 172 | 0.247 | 0.141 | 0.866 | 0.27 |
| 16 | 88 | 88 | 0.84 | 167 | 0.351 | 0.402 | 0.402 | 0.82 |
| 24 | 206 | 230 | 0.74 | 160 | 0.316 | 0.294 | 0.282 | 1.60 |
| 31 | 518 | 556 | 0.63 | 146 | 0.175 | 0.193 | 0.135 | 1.70 |

At code 0 the margin is 14.2 mV at tt, 8.7 mV at ss and 29.2 mV at ff, and -40 dBc is reached at 29, 25 and 46 mV peak per side, 1.5 to 2.7 times the margin over Af, because M1 sits in moderate inversion and leaves the triode region gradually. The floor is about 12 times further away than that margin at tt. The input range grows with the code up to code 16. From code 24 up, the output reaches -40 dBc first, at 1.6 to 1.7 Vppd at tt, so the input range falls again as the gain rises. Note that THD need not rise steadily with the level. At ff, code 8 stays near -43 dBc over a wide span of levels, so its figure of 0.87 Vppd would drop to about half if THD on that plateau rose by a few decibels.

The model's own largest input (`make model`, from the HD3 of the branch pair) lies within 8 % of the transistors at codes 0, 8 and 16 at tt and ss, and at codes 0 and 16 at ff. It is 1.9 to 4.2 times too high at code 31, and at code 24 from 1.0 times at ss to 1.8 times at ff, because it leaves out the loads and the output swing. At ff, code 8, it reads 1.2 times the transistor figure, where the transistors stay on the plateau described above.

The table above belongs to the single-range circuit. With M1 in three gate groups, the input at code 0 grows from 0.12 to 1.26 Vppd at tt on schematics (see Gain ranges).

## Power-down and wake-up

PD high switches off fg_bias, fg_cmfb, fg_vcbuf and the string, drives VCP to VDD and opens the load replica, which would otherwise conduct whenever the input common mode stays up. VC is isolated from the string first, by a switch driven directly from PD, and keeps its value on 2.2 pF of MIM. At release, a timer made from a 1 uA copy of the bias and a 0.39 pF capacitor closes the hold switch about 0.75 us later, when the string already carries its current, so VC does not follow the bias ramp. The bias reaches 1 % of its final current in 0.3 us.

The whole circuit is back within 0.1 dB of its gain 0.4 to 0.8 us after release at codes 0, 16 and 31 over the three corners (the `wake` bench, slowest at ss).

Between two transmit bursts the time-gain code usually returns from 31 to 0 while PD is high. VC then keeps the old code's value on the hold capacitor, while the string, once its current is back, already sits at the new code. The gain therefore stays at the old code until the timer closes the hold switch (about 0.7 us after release at ss). VC then moves to its new value, slewed by fg_vcbuf through the string, and the output common mode settles behind the change of branch current. This takes 0.6 us at ff and 1.4 us at ss in the `wake_change` bench (codes 31 to 0 and 0 to 31, the slower one counted), against 2 us. The timer sets most of it, and it cannot close earlier, because the string must carry its current before VC is reconnected.

## Bias

fg_bias is a constant-gm reference with an lvt NMOS core (K = 4) and a res_high_po resistor, mirrored by pfet_01v8 (16/3) into five 10 uA outputs. A capacitive kick starts it after a supply ramp, and a weak always-on pull-up (0.2 uA) keeps the start-up node high whenever the core is off, so the zero-current state is not a DC solution either.

## Test mode

fg_sequencer passes GAIN and PD through combinationally while TEST_EN is low. When the synchronised TEST_EN rises, it latches TSEL, holds PD_INT low and CODE at 0 for 64 TCLK cycles, then steps CODE from 0 to 31 with 16 cycles a step and STROBE high in the last 4 cycles of each. Raw TEST_EN low clears it asynchronously, so a tester may stop TCLK before it leaves test mode.

fg_testmux puts a buffered copy of VC, VMID (NMOS-input buffer), VS or the bias monitor (PMOS-input buffer) onto ATB through a 35 kOhm resistor, with 10 pF on the buffer output. Connecting 50 pF at either rail moves the selected node by less than 0.6 mV. The buffers draw current only while an enable is high. Each buffer is a unity-gain follower whose output BUFO and inverting input FB are ports of fg_testmux, joined in fg_analog, so that the `tmux_stb` bench can open the loop on the extracted block. The 35 kOhm resistor and the 50 pF bus form a lead at the buffer output, which gives at least 104 degrees of margin at every corner.

## Range decoder

fg_decoder (rtl/fg_decoder.sv) turns the 5-bit code into the tap select of fg_dac and the two group enables of fg_core. It sits in fg_analog between the code's input buffers and those two blocks. Codes 0 to 10 are range A (G1 alone), 11 to 21 range B (G2EN high) and 22 to 31 range C (G2EN and G3EN high). The taps of the three ranges interleave along the string and are numbered in string order, so VC - VS rises with the tap select and a table (rtl/fg_range_map.sv) gives each code its tap. The core makes the complements of G2EN and G3EN itself. The code pins are static and TCLK runs only in test mode, so the decoder has no clock.

| Port | Direction | Description |
|---|---|---|
| CODE[4:0] | in | gain code after the sequencer's mode mux and the input buffers of the analog blocks |
| TAP[4:0] | out | tap of the code, in string order, to the tap tree of fg_dac (SEL[4:0] in fg_analog) |
| G2EN | out | high in ranges B and C (code 11 and up) |
| G3EN | out | high in range C (code 22 and up) |

Each code bit runs down a line of twelve sky130_fd_sc_hd__dlygate4sd3_1 cells. An exclusive OR across every two cells of a line flags an edge anywhere on the five lines, and seven latches hold TAP, G2EN and G3EN while the flag is high. The latches take the tap table and the range compare of the code at the ninth cell, so they are closed long before a new edge gets there, and the three cells after it keep the flag up until the table has settled. A code change therefore reaches the outputs in one move, with no other code and no other range in between, once every bit has been still for the length of a line. This holds in any order of the bits as long as they arrive within one line of each other, which is 4.2 ns with the fastest Liberty view (ff, -40 C, 1.95 V), against the 2 ns of skew that the pins may have. A code changed again before the first change has left the lines goes straight to the last code.

Each window spans two cells, so an edge that moves from one window to the next is always inside a third, and the flag is a plain OR tree of the kept window nets. The flag thus stays high through every hand-over. The delay cells are instantiated in the RTL with a keep attribute, and the flow marks them dont_touch before its first repair.

The decoder draws only leakage while the code is still and does not look at PD, so a code changed in power-down is decoded before the wake. At ss and 85 C, with its gates on transistors, this leakage is 37 uA, from the off hvt PMOS of the delay cells in the kit's ss model, so the power-down row fails there against its 5 uA limit. On transistors the outputs settle 5.1 to 6.4 ns after the last bit moves (below), well inside the 100 ns allowed.

### Verification

| Bench | What it runs | Result |
|---|---|---|
| `make decoder` | Icarus, with the line cells at 0.35, 0.50 and 1.40 ns (inertial): every code, every ordered code pair in every order of its changed bits spread over 2 ns, with the first bit alone or the last bit alone at 2 ns, codes changed again 1 to 4 ns after a first change, and single-bit pulses. It counts far ranges, outputs that move more than once and intermediate codes. | 93,690 steps, no failure, no far range, no output moved twice and no intermediate code, settled at most 16.8 ns after the last bit (1.40 ns cells) |
| `signoff sim signoff/freqgain.toml decoder_block --corner X` | the synthesised decoder on transistors, behind the kit's buf_2 input buffers and into one inverter and 10 fF on each output, stepped across 10/11, 21/22 and 15/16 with 1 and 2 ns of skew, bit 0 first and bit 4 first (20 steps) | table below |
| `make decoder_flow` | the stock OpenROAD flow on fg_decoder alone, slow and fast corners, 5 % derate | no routing violation, setup slack 37.50 ns, hold slack 3.43 ns |

Figures of the Icarus bench and the flow are from `make decoder` and `make decoder_flow` at commit 79bb106. The transistor figures are from `signoff sim signoff/freqgain.toml decoder_block --corner X` at each corner, on the netlist that scripts/sequencer_netlist.py synthesised from the same RTL (kit cell schematics, no layout).

| Corner | Steps | Failures | Range enable wrong (ns) | Intermediate TAP (ns) | Settling (ns) |
|---|---|---|---|---|---|
| tt | 20 | 0 | 0 | 0.136 | 6.39 |
| ss | 20 | 0 | 0 | 0.194 | 5.78 |
| ff | 20 | 0 | 0 | 0.105 | 5.11 |

The range enables never show a range other than the old or the new one, and each output moves at most once. TAP does show another code for up to 0.19 ns: when the latches open, an output that falls moves 120 ps (tt) to 180 ps (ss) before one that rises, so TAP passes through the bits that the old and the new code share (code 0 between 15 and 16). The flag reaches all seven latches from one gate, so this is the latch's own difference between its rising and falling output, not skew between the latches.

In the whole-circuit decks the decoder is simulated on transistors where the code moves while the channel amplifies (`range_step`). Its delay lines and latches hold about 1,300 transistors and make a run five times longer, and with the code held for a whole run they move no output. Every other whole-circuit deck therefore takes build/fg_analog_held.spice, which make writes from spice/fg_analog.spice with the decoder replaced by its settled outputs: ideal sources that scripts/range_map_ideal.py writes from the table of rtl/fg_range_map.sv. These decks simulate every analog block and the code's input buffers on transistors, but not the decoder's gates. tests/test_netlists.py checks that the two netlists differ only there, that the sources follow the RTL table and that the table follows the string.

The decoder goes through the flow as a design of its own, not under a top level with the sequencer. flow/fg_decoder.mk takes every setting of flow/config.mk and changes only the design, its constraints (flow/fg_decoder.sdc) and the hook that keeps the delay cells. The decoder belongs to each channel, after the input buffers of the analog blocks, while the array keeps one sequencer for eight channels, and the two share no clock. In the flow, the flag's driver is declared as a clock of 100 ns, so every latch input is timed from the code pins through the line and the compare against the flag's fall, and the outputs against the same edge. Setup slack is then the margin of the settling against half that period.

A pulse on one code bit shorter than one delay cell is stopped only by the cell's own inertia, since both of its edges can sit inside one window. The Icarus bench models the cells as inertial, and the pins are static in operation, so this case is not part of the checks. A step straight between ranges A and C moves G2EN and G3EN from two latches on the same edge, a few picoseconds apart.

## Model

freqgain/model.py holds the equations of one branch, after "A 0.35um-CMOS low noise VGA", Section II, with the follower gain added. M1 and M2 follow one long-channel law (EKV), which reduces to the paper's K1((VC - VT - VSN/2) VSN) for M1 in strong inversion and also holds in moderate inversion, where the followers sit. For each code the model solves the source voltage VSN at which M1's current and the floor's equal the follower's, then takes gds1 = dI1/dVSN, Af = gm2/(gm2 + gds1) and Gm = gds1 Af. The output resistance is RL in parallel with the load's output resistance and the follower's, raised by M1's degeneration, and the output pole is that resistance against the output capacitance. Both RL and the output capacitance are solved from the output resistance and pole that the control run measures at code 31. The drawn RL is two segments, whose extra head puts it 5 % above the schematic's single device (see Design failures, Model). Gain is the product of the 50 ohm source's share of the input, Gm and that resistance, at 1 MHz.

Each code is read through its range and its tap, as the range decoder reads it. The range gives the units of M1 that are on (1, 3 or 9), so M1's law is the fitted law of one unit times that count. It also gives the current floor at each follower source (ranges A and B) and VS, which the control run measures at every code and which therefore carries the 50 mV lift of VCMI in ranges A and B. The tap, taken from the range map's table, gives VC - VS from the same run. The follower carries M1's current and the floor's, and the load carries the follower's. Near VSS the floor's current falls as 1 - exp(-VSN/Ut), since its device runs in weak inversion, so the branch keeps a solution at the largest swings of the HD3 search. The model checks the units of each range against the gate groups of fg_core's schematic, and the range starts against the range map, and stops if either differs.

Each range is summed up by the law Gm = Af N K1 (VC - VS + V0), with N the units on and K1 that of one unit. V0 is M1's margin from the edge of saturation at VC = VS, which is VS - VT1 - n VSN in strong inversion, so it falls where VSN sits high (ranges A and B, where the branch current is small). V0 and Af come from a straight line through Gm/(N K1) against VC - VS over the range's codes, weighted by 1/Gm so that it fits the relative error. The line's Af lies among the follower gains of the range's own codes in ranges A and B, and under them in range C (0.61 against 0.63 to 0.77 at tt on the schematics), where the overdrive is largest. There the mobility falls with the overdrive while K1 is the law's low-field value, and the slope takes up the difference. The 32-code table keeps the full branch solution, and the law serves as each range's summary. Its largest difference from the table is given as the law error below.

Noise is referred to the differential input branch by branch. M1's channel noise is divided by gds1 squared, the follower's by gm2 squared, and the load's (RL and the PMOS) by Gm squared. The 1/f terms scale with 1/(W1 L1), 1/(W2 L2) and 1/(WL LL) through each device's gate-referred constant, with M1's reaching the drain through gm1 = dI1/dVC and W1 L1 the gate area of the units on. The two 50 ohm sources are added. HD3 comes from the static transfer of the branch pair, solved point by point over one period of a sine that gives 0.5 Vppd at the output.

The `model` bench (`python3 -m freqgain.blocks bench`) fits every parameter at the corner being judged, from runs through signoff's own header and netlists, and compares the table with the whole circuit in a deck of its own. freqgain/blocks.py runs the decks and the fits and imports the model, while freqgain/model.py holds only the equations and the tables and never calls the simulator. The whole-circuit run starts first and runs beside the other three, so the bench takes two cores.

| Run | Blocks | What it gives |
|---|---|---|
| control | fg_bias, fg_dac, fg_vcbuf, fg_core, fg_cmfb, with each code's tap and range enables | VC - VS, VS and VSN at all 32 codes, the floor's current, the output resistance and pole at code 31 (which set RL and the output capacitance), and the transistor gain at code 31 |
| devices | one unit of M1 (three devices in series), M2, the load and the resistors of fg_core, sizes read from its schematic | the channel laws of the unit (triode sweep, in a band of 50 mV around each range's VSN) and of M2, the load's current and conductance, the sense resistor, and RL as the schematic gives it (reported as rl_device_kohm) |
| noise | the same devices at their code-31 working points | thermal factors, 1/f constants and 1/f exponents |
| gains | the whole circuit as the `ac` bench holds it (build/fg_analog_held.spice, every analog block, the decoder's settled outputs), driven and loaded the same way | the gain at 1 MHz of every code, each from its own operating point |

The bench writes build/model/CORNER/codes.csv (one row a code, with its tap, units and VS), ranges.csv (the law of each range) and noise_density.csv, and prints each code's gain beside the circuit's. `make model CORNER=ss` runs it at one corner and prints the tables.

The figures below come from `signoff sim signoff/freqgain.toml model --corner X -j 2 --schematic --out build/explore/model_X` with every block as a schematic, and from the same command without `--schematic` (run folders build/explore/model_extracted_X) with fg_core, fg_dac, fg_vcbuf, fg_bias, fg_cmfb and fg_testmux extracted from their drawings, all at commit f7712b0. The extracted runs gave the same figures at commit 6238c39 (run folders build/explore/model_merged_extracted_X), where the held netlist takes the decoder's settled outputs as ideal sources in place of its 42 gates.

| Figure | Blocks | tt | ss | ff |
|---|---|---|---|---|
| Model against transistor gain at code 31 (dB) | schematic | 0.038 | 0.030 | 0.052 |
|  | extracted | 0.022 | 0.045 | 0.009 |
| Largest difference from the whole circuit over the 32 codes (dB) | schematic | 0.20 | 0.27 | 0.24 |
|  | extracted | 0.18 | 0.33 | 0.16 |
| Smallest step of the model's table (dB) | schematic | 0.69 | 0.76 | 0.57 |
|  | extracted | 0.71 | 0.60 | 0.58 |
| Model gain at code 0 (dB) | schematic | -6.82 | -8.48 | -4.91 |
|  | extracted | -7.07 | -9.03 | -4.97 |
| Model gain at code 31 (dB) | schematic | 19.94 | 19.75 | 19.92 |
|  | extracted | 19.98 | 19.68 | 20.04 |
| RL solved from the output resistance (kOhm) | schematic | 5.87 | 6.47 | 5.28 |
|  | extracted | 6.13 | 6.77 | 5.51 |
| Floor current (uA) | schematic | 4.80 | 3.56 | 7.53 |
|  | extracted | 4.60 | 3.39 | 7.21 |
| Noise at code 31 and 1 MHz (nV/rtHz) | schematic | 6.16 | 6.23 | 6.43 |
|  | extracted | 6.28 | 6.42 | 6.52 |

The law of each range on the extracted blocks is given below. On the schematics V0 lies within 11 mV and Af within 0.02 of it.

| Range | Units | Figure | tt | ss | ff |
|---|---|---|---|---|---|
| A | 1 | V0 (mV) | -80.5 | -88.8 | -51.0 |
| | | Af | 0.929 | 0.988 | 0.762 |
| | | law error (dB) | 0.11 | 0.10 | 0.13 |
| B | 3 | V0 (mV) | -31.7 | -47.1 | 10.0 |
| | | Af | 0.860 | 0.916 | 0.711 |
| | | law error (dB) | 0.18 | 0.19 | 0.19 |
| C | 9 | V0 (mV) | 43.7 | 13.2 | 115.1 |
| | | Af | 0.626 | 0.663 | 0.526 |
| | | law error (dB) | 0.30 | 0.32 | 0.32 |

The specification holds the model's gain at code 31 within 0.5 dB of the transistors (`model_agreement`), and the project holds every code within 0.5 dB of the whole circuit (`model_table_match`), which is under the smallest step between codes at any corner and edge (0.55 dB). The model's table stays monotonic (`model_gain_monotonic`). On the extracted blocks the table lies under the circuit at the lowest codes of range A (by up to 0.18 dB at code 0, tt) and over it elsewhere, most at the bottom of range C (0.33 dB at code 22, ss) and in the middle of range B. On the schematics its noise at code 31 lies within 0.03 nV/rtHz of `.noise` on the whole circuit (6.18, 6.26 and 6.45 nV/rtHz at tt, ss and ff at commit 7ff82f4, see Gain ranges). Its HD3 at code 31 is -77 dBc at tt, while the `thd` bench gives -66 dBc on the transistors, because the model leaves out the output conductance of the loads and followers under the output swing. Its HD3 figures are therefore an estimate of the branch alone, and its largest input for -40 dBc holds only at the low codes (see Input range). `make datasheet` puts the tables beside the transistor figures.

## Departures from the plan

| Plan | Built | Reason |
|---|---|---|
| Error amplifier drives VCP over the whole branch-current range | Load replica sets VCP, fg_cmfb trims it | The range and the loop bandwidth cannot both be met by one linear loop into 1 pF outputs |
| pfet_01v8 loads | pfet_01v8_lvt loads | The replica's follower needs VCP above about 0.5 V |
| Follower W/L at least ten times M1 | twelve times | Af of 0.62 at code 31 with VSN near 90 mV, for 20 dB and the stretch bandwidth |
| VC R0 below the top, code 0 at the edge of triode | VC above every tap, code 0 at 0.21 V above VS in range A | The measured gain law of range A puts -6.7 dB there |
| Code 0 about 200 mV above the edge of saturation | About 130 mV | At range A's current the follower's VGS is about 80 mV lower than at code 31, which the string must make up |
| fg_core gains the ports G2EN and G3EN | Also IBIAS, the gate of the string's diode | The current floor mirrors that diode, because fg_core had no bias input |
| Range enables from a glitch-free decoder | Three kit gates in fg_analog | The decoder is a separate change and will replace them |
| fg_cmfb budget 0.10 mA | 0.02 mA | The trim needs only a few microamps |

## Layout

Each block is drawn by a short gdstk script of its own in layout/, which reads the sizes from the block's schematic, so a resize needs only a new run of `make gds`. The scripts share one module of drawing primitives (layout/primitives.py: kit layers, rectangles, cut arrays, vias, a MOS row with dummies, a tap ring, a res_high_po stripe, a MIM capacitor and the placement of a kit cell), and place and wire their own devices by hand. Devices sit in rows inside guard rings, and their columns reach horizontal metal 2 tracks that end on vertical metal 3 trunks, one a net, in a channel at each side. Every port is labelled on metal in the block's top cell. The kit's standard cells are placed as instances of the kit's own GDS, each row with a tap cell.

| Block | What is matched, and how |
|---|---|
| fg_core | The resistors form one bank of res_high_po segments with dummy ends. The 18 units of M1 lie in two mirrored rows, each one diffusion with a dummy at each end, in the order below, so that every gate group of either side is centred on the middle slot. The replica's groups sit at the left end of the rows in M1's own fingers. The current floor pair is interdigitated with XFLR in place of one dummy, and its three drain switches sit beside it in the same ring. Each follower and each replica sits in its own p-well pocket of one deep n-well, split by n-well walls, because every body is tied to its own source. The PMOS loads are interdigitated with dummies. |
| fg_dac | The 33 string segments lie in one row in string order, all 5.73 um wide, with a dummy at each end. The 31 selectors of the tap tree sit in one row above the string, and each tap reaches its first-level input through a track of its own between the two. The diode and the sink share one diffusion in two-finger units mirrored about its middle, with a dummy finger at each end. The hold and timer capacitors, the switches and the kit cells sit under the short segments, and grounded tracks separate VC and the timer from the logic lines. |
| fg_vcbuf | The input pair is one diffusion in the order A BB AA .. BB A with dummies, in an n-well of its own tied to its tail. The NMOS mirror is interdigitated between dummies. The Miller capacitors share one bottom plate. |
| fg_cmfb | The degenerated pair is mirrored about its centre with dummies, with its PMOS diodes and mirrors placed symmetrically. The two divider halves are equal segments in one row joined at VOCM in the middle, with dummy stripes at both ends. The eight gate capacitors on VMID sit in two rows with substrate taps between them. |
| fg_bias | The 1 : 4 pair is drawn as B B A B B between dummies. The two mirror devices and the five outputs share one diffusion with dummies at both ends. The bias resistor is two equal segments between dummy stripes. |
| fg_testmux | Each buffer's input pair sits on one diffusion between dummies, and its mirror pair likewise. The six MIM units on BUFO form one bank, and the isolation resistor is one stripe between dummy stripes. |

| Block | Area (um2) | Wiring (fF) |
|---|---|---|
| fg_core | 12,906 | 1,116 |
| fg_dac | 35,587 | 2,291 |
| fg_vcbuf | 7,810 | 431 |
| fg_cmfb | 10,860 | 437 |
| fg_bias | 5,549 | 300 |
| fg_testmux | 17,257 | 1,076 |

The areas and wiring capacitances are those of each block's own sign-off run (`make layout`), and the README keeps the table that `make datasheet` writes from them.

The M1 units of fg_core are placed as follows, where P3 is a unit of G3 on the P side and R1 to R3 are the replica's groups of G1 to G3. The lower row is drawn upside down, so the gate bars of both rows face one gate track a group between them.

| Row | Left end | Slots 1 to 9 |
|---|---|---|
| Upper | R3 | N3 N3 P3 P2 N1 N2 P3 P3 N3 |
| Lower | R1 R2 | P3 P3 N3 N2 P1 P2 N3 N3 P3 |

Each side thus holds G1 : G2 : G3 as 1 : 2 : 6 units about the middle slot, so a linear gradient along the rows moves both sides and all three groups alike. G2 and G3 put as many units of each side in each row, so a gradient across the rows cancels in them too. P1 and N1 sit one above the other, so only a gradient across the rows separates range A's two sides. Neighbouring units share their VSS column, or their drain column where both belong to one side, and the series nodes inside a unit are strapped in metal 2 between the row and its drain tracks. The range switches, their complement inverters and the power-down switches sit in one row of an NMOS and a PMOS ring under shared tracks. The current floor sits beside the deep n-well and reaches the followers' source tracks through its drain switches.

fg_core grew from 10,260 to 12,906 um2 with the three ranges, because each side's M1 now takes 81 fingers of 1.33 um in nine series units where it took six fingers of 1.6 um, and the floor (two 120/1 devices), its switches and the switch row were added. Its row in the table above is from the sign-off run of signoff/fg_core.toml at commit f019132 (build/signoff/fg_core, extracted layout), which passes. In that run fg_core, fg_cmfb, fg_bias, fg_dac and fg_vcbuf pass DRC and LVS, the planted fault of fg_core is caught, and the core bench gives 19.96, 19.63 and 20.03 dB at tt, ss and ff. With all six blocks extracted, the `ac` bench at tt gives -6.90 dB at code 0 and 19.96 dB at code 31, steps of 0.67 to 1.57 dB, 27.2 MHz and an output common mode within 11.1 mV of VDD/2 (`signoff sim signoff/freqgain.toml ac --corner tt`, build/explore/core_ac, same commit).

The taps of the three gain ranges interleave along the string of fg_dac, so the tap wires cross between the string and the tree. Each wire rises in metal 3 from its node to a metal 2 track between the string and the tree, runs along it and rises again to land on its input column. Tracks are shared only where two runs lie apart, which needs 16 tracks for the 32 taps. The taps and the tree's inputs never share an x, because the selectors sit centred over the stripes and the taps rise in the gaps between them.

The string is as tall as its longest stripe. The segment from VC to the first tap (Xseg0, 158 um) is therefore drawn as two stripes of 78.39 um in series, each shorter by half a head (the 72.8 ohm of the schematic's length fit, 1.29 um), so that the pair keeps the schematic's resistance. LVS merges the pair into one resistor and compares its length within 1 %, so only one extra head can be made up this way, and the string is 78.4 um tall. A string of equal unit stripes would be shorter still, but the schematic would have to draw the same units to keep LVS and the simulated resistance in step. Both halves meet their neighbours at the top. Where two stripes of unequal length meet at the bottom, the two heads are joined in metal 3, so no metal 1 runs down a gap.

In the sign-off run of signoff/fg_dac.toml at commit d9af20e (build/signoff/fg_dac, extracted), the `dac` bench gives VC - VS within 6 uV of the schematic at every code at tt. Across power-down VC moves by -0.57 to 0.40 mV at tt, ss and ff, against -0.40 to 0.24 mV on the schematic at tt (build/explore/dac_schematic). VC returns within 1 mV of its final value 1.34 to 1.51 us after release at code 31, and 1.25 us on the schematic at tt, so the slow return belongs to the three-range circuit, not to the drawing. In the `ac` bench at tt, with fg_dac extracted and every other block as a schematic, the 32 gains agree with those of the schematics within 0.0004 dB (build/explore/dac_ac_only, a configuration that gives the other blocks no layout).

Magic extracts each p-well pocket's junction to the deep n-well as an area capacitance only (0.12 fF/um2 on the grown p-well), with no diode. The schematic therefore carries no p-well diode either, and the extracted netlist carries 11 to 28 fF from each follower source to VDD.

An extracted block is one flat subcircuit, so a testbench reaches inside it only through its ports and the nets that the layout labels. The two planted circuit faults are therefore patches to the drawing scripts (`dac_taps_swapped` swaps the tap wires of one first-level selector in layout/fg_dac.py, `cmfb_trim_swapped` the gate wires of the trim pair in layout/fg_cmfb.py). LVS refuses the drawing, signoff still extracts it, and the `model` and `ac` benches fail on the extracted netlist.

The pictures below are drawn by `make datasheet` from build/gds, one block each at its own scale, with the cell name and the area of the block's own sign-off run in the title. The matched rows of the table above can be seen in them.

![Layout of fg_core](plots/layout_fg_core.png)

![Layout of fg_dac](plots/layout_fg_dac.png)

![Layout of fg_vcbuf](plots/layout_fg_vcbuf.png)

![Layout of fg_cmfb](plots/layout_fg_cmfb.png)

![Layout of fg_bias](plots/layout_fg_bias.png)

![Layout of fg_testmux](plots/layout_fg_testmux.png)

## Known limits

Newton needs `.nodeset` hints near the working point to find the operating point of the whole circuit. A supply ramp without hints reaches the same state (the `powerup` bench).
