# freqgain datasheet

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. A 5-bit code sets its gain at 1 MHz from -6.8 dB to 20.0 dB in steps of about 0.86 dB, and its input-referred noise at 1 MHz and maximum gain is 7.13 nV/rtHz (tt). The amplifier powers down between transmit bursts and is back within 0.1 dB of its gain at most 0.8 us after release. A production tester can step it through every code in a test mode.

## How it works

The amplifier is built on the triode transconductor of "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II. Each half of the core (fg_core) is one branch of that circuit. A triode NMOS M1 has the control voltage VC on its gate and its source at VSS. Above it, a source follower M2 takes the input on its gate, drives the drain of M1 from its source and delivers the signal current at its drain, which is the output. M2 sits in its own isolated p-well with its body tied to its source, so it has no body effect.

The follower sets the drain voltage of M1, so the branch transconductance is the channel conductance of M1 (gds1, proportional to VC - VS) times the follower gain Af = gm2 / (gm2 + gds1). The gain is therefore close to K1 (VC - VS) RL times Af, the gain law of the reference with the follower gain added. The two halves are independent, and each output has a res_high_po load RL to the midpoint VMID, in parallel with a PMOS current source that carries the branch current. A replica of one branch sets that current at every code, and fg_cmfb trims the output common mode to VDD/2.

VC comes from a 5-bit resistor-string DAC (fg_dac). The string carries a current from the constant-gm bias (fg_bias), and a two-stage Miller amplifier (fg_vcbuf) drives its top so that the tap selected by the code sits at the input common mode VS. VC is a string node above every tap, so VC - VS is the string current times the resistance between VC and the selected tap, and no switch carries DC current. The string current follows the bias, so K1 (VC - VS) RL is a ratio of like devices and like resistors.

The gain follows M1's margin from the edge of saturation (gds1/K1 in the model), which is VC - VS plus a residue set by the thresholds of M1 and M2 and by the follower source voltage that VCMI sets. The ratio of like devices and resistors holds the gain over process and temperature only where VC - VS makes up most of that margin, which is near code 31 (518 of 556 mV at tt). There the gain spans 19.80 to 19.98 dB over tt, ss and ff, and 19.24 to 20.49 dB with the supply and common-mode edges. At code 0 the margin is only 14 mV, of which VC - VS is 2.3 mV, so millivolts of threshold error or of error in the replica that sets VCMI are a large share of it. Code 0 gives -10.00 dB at ss, -6.75 dB at tt and -2.69 dB at ff, and -13.67 to -1.13 dB with the edges. Over 10 mismatch samples at tt, the standard deviation of the gain is 0.73 dB at code 0, 0.48 dB at code 16 and 0.23 dB at code 31. The gains come from the sign-off run build/signoff/freqgain, commit de7378d-dirty, with all six analog blocks extracted, and the margins from the model's tables in `build/model`.

The driving stage must set its output common mode to VCMI, which a replica of the follower provides, so the follower sources sit about 0.1 V above VSS at every corner. The gain depends on this common mode, most at the low codes, which is why the driver must stay within 25 mV of VCMI.

PD high switches off the bias, the common-mode loop, the VC buffer and the string. VC is disconnected from the string and held on a capacitor, and it is reconnected shortly after release, once the string carries its current again, so the gain returns without a slow ramp of VC.

```
 INP,INN ──50 Ω── fg_core: follower M2 over triode M1, a branch a side ── OUTP,OUTN (1 pF each)
                    │ VC (M1 gates)   VS (input CM)   VMID (load midpoint)   VCP (load gates)
 GAIN[4:0],PD ──┐   │
 TEST_EN,TCLK ──┤ fg_sequencer ── CODE[4:0] ── fg_dac: string, tap tree, VC hold ── TAP ─┐
 RST_N,TSEL ────┘      │ PD_INT, TMUX_EN[3:0]                               fg_vcbuf: holds TAP at VS
                       │                                                   fg_cmfb: trims the load replica
                       └──────────────────────────────────────────────── fg_bias: constant-gm reference
                                                                          fg_testmux: buffered copy onto ATB
```

## Pins

| Pin | Direction | Function | Limits |
|---|---|---|---|
| VDD, VSS | supply | one supply for the analog blocks and the logic | 1.71 to 1.89 V |
| INP, INN | analog in | differential input | 50 ohm source each, common mode within 25 mV of VCMI, following it with a lag of at most 20 ns |
| OUTP, OUTN | analog out | differential output, common mode VDD/2 | 1 pF load each |
| VCMI | analog out | input common-mode reference for the driving stage, valid while PD is low | at most 2 pF |
| GAIN[4:0] | digital in | gain code, 0 lowest, used while TEST_EN is low |  |
| PD | digital in | power-down, active high, used while TEST_EN is low |  |
| TEST_EN | digital in | test mode, active high |  |
| TCLK | digital in | test clock, needed only in test mode | 20 MHz |
| RST_N | digital in | sequencer reset, active low |  |
| TSEL[1:0] | digital in | test-bus select, latched when test mode starts |  |
| STROBE | digital out | one pulse a test step |  |
| ATB | analog inout | analog test bus | up to 50 pF |

The driving stage must hold its output common mode within 25 mV of VCMI and follow it with a time constant of at most 20 ns. Every whole-circuit testbench models the driver that way, with 2 pF on VCMI, 50 ohm in each input, 1 pF on each output and 50 pF on ATB.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 85 | C |
| TCLK, test mode only |  | 20 |  | MHz |

The results are given at three corners: tt (1.8 V, 27 C), ss (1.71 V, 0 C, resistors and capacitors high) and ff (1.89 V, 85 C, resistors and capacitors low).

## Results

The figures below come from the sign-off run build/signoff/freqgain, commit de7378d-dirty. The Netlist column says what each bench simulated. "extracted blocks" means that all six analog blocks were simulated from their extracted layouts, with only the level above them (its sky130_fd_sc_hd input buffers and its estimates of the wires between blocks) and the bench's own elements as schematics. "model" marks a figure of the Python model, and "RTL in Icarus", "gates in Icarus" and "OpenROAD flow" mark the sequencer's own benches. Min and Max are taken over every corner and condition in the Over column, and Typ over those at tt.

| Parameter | Min | Typ (tt) | Max | Limit | Unit | Over | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Maximum gain at 1 MHz (code 31) | 19.8 | 19.98 | 19.98 | at least 18 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Minimum gain at 1 MHz (code 0) | -9.997 | -6.751 | -2.688 | at most 0 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Smallest rise in gain from one code to the next, over all 32 codes (two codes on one tap fail) | 0.5814 | 0.6819 | 0.7516 | at least 0.01 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| -3 dB bandwidth at maximum gain | 24.36 | 27.36 | 31.68 | at least 15 | MHz | tt, ss, ff | extracted blocks | met on the schematic |
| -3 dB bandwidth at maximum gain, stretch target at typical | 27.36 | 27.36 | 27.36 | at least 25 | MHz | tt | extracted blocks | met on the schematic (stretch) |
| Input-referred noise at 1 MHz and maximum gain, from .noise | 6.98 | 7.134 | 8.012 | at most 12 | nV/rtHz | tt, ss, ff | extracted blocks | met on the schematic |
| Input-referred noise at 1 MHz and maximum gain, stretch target at typical | 7.134 | 7.134 | 7.134 | at most 8 | nV/rtHz | tt | extracted blocks | met on the schematic (stretch) |
| THD at 0.5 Vppd output, 2 MHz, maximum gain | -67.32 | -66.02 | -59.09 | at most -40 | dBc | tt, ss, ff | extracted blocks | met on the schematic |
| THD at 0.5 Vppd output, 2 MHz, maximum gain, every mismatch sample at typical | -66.64 | -66.64 to -65.3 | -65.3 | at most -40 | dBc | tt (10 mismatch samples) | extracted blocks | met on the schematic |
| Untrimmed differential output offset at maximum gain, standard deviation over mismatch (reported) | 8.994 | 8.994 | 8.994 | no limit | mV | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, at codes 0, 16 and 31 | 0.4 | 0.6 | 0.8 | at most 2 | us | tt, ss, ff | extracted blocks | met on the schematic |
| Supply power at maximum gain, from a transient | 1.526 | 1.526 | 1.526 | at most 1.6 | mW | tt | extracted blocks | met on the schematic |
| Supply current in power-down at 85 C | 0.00537 | 0.02296 to 0.02301 | 0.1468 | at most 5 | uA | tt, ss, ff (temp 85) | extracted blocks | met on the schematic |
| Whole circuit wakes from power-down with code 31 on the pins and amplifies a 1 MHz tone, from a transient | 19.79 | 19.98 | 19.98 | at least 18 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Test sequence on the whole circuit: missing strobes, wrong wake wait and steps whose output does not rise | 0 | 0 | 0 | at most 0 |  | tt | extracted blocks | met on the schematic |
| Output common-mode loop phase margin | 56.82 | 58.39 to 81.2 | 82.16 | at least 45 | deg | tt, ss, ff | extracted blocks | met |
| Vc buffer loop phase margin, with its string and gate load | 56.81 | 61.37 to 75.27 | 75.71 | at least 45 | deg | tt, ss, ff | extracted blocks | met |
| Test-bus buffer loop phase margin, worst of its buffers, with 50 pF on ATB | 104.2 | 104.2 | 105.1 | at least 45 | deg | tt, ss, ff | extracted fg_bias, fg_testmux | met |
| Bias current within 1% of final after a supply ramp and after power-down release | 0 | 0.02988 to 0.3375 | 0.3807 | at most 1 | us | tt, ss, ff | extracted fg_bias, fg_testmux | met |
| Model maximum gain against the transistors, magnitude of the difference | 0.09116 | 0.1706 | 0.2118 | at most 0.5 | dB | tt, ss, ff | model | met |
| Self-checking bench failures | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Outputs unknown after reset | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Routing violations after the stock flow | 0 | 0 | 0 | at most 0 |  | tt | OpenROAD flow | met |
| Setup slack at slow and fast corners, 5% derate | 7.939 | 7.939 | 7.939 | at least 0 | ns | tt | OpenROAD flow | met |
| Hold slack at slow and fast corners, 5% derate | 0.306 | 0.306 | 0.306 | at least 0 | ns | tt | OpenROAD flow | met |
| Largest distance of the output common mode from VDD/2 over the 32 codes | 10.04 | 10.04 | 20.2 | at most 100 | mV | tt, ss, ff | extracted blocks | met on the schematic |
| Largest distance of the output common mode from VDD/2 over the 32 codes, every mismatch sample at typical | 7.708 | 7.708 to 53.89 | 53.89 | at most 100 | mV | tt (10 mismatch samples) | extracted blocks | met on the schematic |
| Gain at code 0 and 1 MHz, standard deviation over mismatch (reported) | 0.728 | 0.728 | 0.728 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 16 and 1 MHz, standard deviation over mismatch (reported) | 0.4753 | 0.4753 | 0.4753 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 31 and 1 MHz, standard deviation over mismatch (reported) | 0.2345 | 0.2345 | 0.2345 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Input common mode to differential output at code 0 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -59.38 | -59.38 to -17.18 | -17.18 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Input common mode to differential output at code 31 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -47.88 | -47.88 to -24.48 | -24.48 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Supply to differential output at code 0 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -71.58 | -71.58 to -47.27 | -47.27 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Supply to differential output at code 31 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -79.23 | -79.23 to -50.33 | -50.33 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Supply to output common mode at code 0 and 1 MHz (reported, the greatest is the worst) | -5.129 | -5.022 | -4.959 | no limit | dB | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Supply to output common mode at code 31 and 1 MHz (reported, the greatest is the worst) | -4.254 | -4.254 | -4.178 | no limit | dB | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Maximum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | 19.24 | 19.43 to 20.4 | 20.49 | at least 18 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| Minimum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | -13.67 | -9.895 to -4.202 | -1.131 | at most 0 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| From power-down release to within 0.1 dB of final gain, with the code changed from 31 to 0 or 0 to 31 in power-down | 0.6 | 0.8 | 1.4 | at most 2 | us | tt, ss, ff | extracted blocks | met on the schematic |
| Sequencer flops left set at the end of the power-down run, gates on transistors with TCLK stopped | 0 | 0 | 0 | at most 0 |  | tt, ss, ff (temp 85) | extracted blocks | met on the schematic |
| Gain at code 31 after a 10 us supply ramp with PD low and no node hints, against the ac bench | 0.0002841 | 0.0003346 | 0.000709 | at most 0.1 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Self-checking bench failures on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Outputs unknown after reset on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Hold slack at slow and fast corners, 5% derate, kept for logic still to be added | 0.306 | 0.306 | 0.306 | at least 0.2 | ns | tt | OpenROAD flow | met |
| Smallest rise in gain from one code to the next in the model's 32-code table | 0.5728 | 0.6643 | 0.725 | at least 0.01 | dB | tt, ss, ff | model | met |
| Largest differential input for -40 dBc THD at 2 MHz, code 0 (reported) | 0.09968 | 0.1174 | 0.1849 | no limit | Vppd | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Largest differential input for -40 dBc THD at 2 MHz, code 8 (reported) | 0.1411 | 0.247 | 0.8658 | no limit | Vppd | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Largest differential input for -40 dBc THD at 2 MHz, code 16 (reported) | 0.3511 | 0.3511 | 0.4021 | no limit | Vppd | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Largest differential input for -40 dBc THD at 2 MHz, code 24 (reported) | 0.2816 | 0.3164 | 0.3164 | no limit | Vppd | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Largest differential input for -40 dBc THD at 2 MHz, code 31 (reported) | 0.135 | 0.1749 | 0.1928 | no limit | Vppd | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |

The transistor benches are short. THD is measured at code 31 on a 6 us transient, of which 6 cycles of the 2 MHz tone are analysed, and the gain of every code only at 1 MHz. THD against level is measured at five codes by the range bench (see Input range), and long spectra come from the model.

### Rejection

The rejection testbench drives an AC signal at 1 MHz onto both inputs at the driver's output, which moves the input common mode, or in series with VDD. The differential output and the output common mode are read at codes 0 and 31, each code from its own operating point. The table gives the worst of each figure, which is the greatest (least negative) transfer. The transfers to the differential output come from mismatch (tt, 10 mismatch samples), because without mismatch the two branches nearly cancel. The supply reaches the output common mode at every corner, because the output common mode is held at VDD/2. These figures come from the whole circuit with all six analog blocks extracted, in the sign-off run build/signoff/freqgain, commit de7378d-dirty.

| Figure | Code | Worst (dB) | Where | Over |
|---|---|---|---|---|
| Input common mode to differential output | 0 | -17.18 | tt sample 2 | tt, 10 mismatch samples |
| Input common mode to differential output | 31 | -24.48 | tt sample 2 | tt, 10 mismatch samples |
| Supply to differential output | 0 | -47.27 | tt sample 2 | tt, 10 mismatch samples |
| Supply to differential output | 31 | -50.33 | tt sample 3 | tt, 10 mismatch samples |
| Supply to output common mode | 0 | -4.959 | ss | tt, ss, ff |
| Supply to output common mode | 31 | -4.178 | ff | tt, ss, ff |

## Gain and noise against code

The model (`make model`, tables in `build/model`) computes gain, output pole, thermal and 1/f noise and HD3 for each code from parameters that block simulations fit at each corner. Its maximum gain is compared with the transistor gain at code 31 from its own AC run at the same corner, and the last column gives the ac bench's figure for reference.

| Corner | Model max gain (dB) | Transistor max gain, model's AC run (dB) | Difference (dB) | Max gain, ac bench (dB) |
|---|---|---|---|---|
| tt | 19.81 | 19.98 | 0.171 | 19.98 |
| ss | 19.71 | 19.80 | 0.091 | 19.80 |
| ff | 19.66 | 19.87 | 0.212 | 19.87 |

The gain of each code at 1 MHz, from the model and from the transistors at tt (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty):

| Code | VC - VS (mV) | Model tt (dB) | Transistors tt (dB) | Model - transistors (dB) | Model ss (dB) | Model ff (dB) |
|---|---|---|---|---|---|---|
| 0 | 2.3 | -7.15 | -6.75 | -0.40 | -9.84 | -3.45 |
| 1 | 6.1 | -6.24 | -5.82 | -0.42 | -8.95 | -2.57 |
| 2 | 9.9 | -5.34 | -4.91 | -0.43 | -8.06 | -1.73 |
| 3 | 13.8 | -4.45 | -4.00 | -0.45 | -7.16 | -0.89 |
| 4 | 17.7 | -3.55 | -3.08 | -0.47 | -6.24 | -0.07 |
| 5 | 22.0 | -2.61 | -2.13 | -0.48 | -5.28 | 0.77 |
| 6 | 26.3 | -1.71 | -1.23 | -0.49 | -4.34 | 1.57 |
| 7 | 30.8 | -0.81 | -0.31 | -0.49 | -3.38 | 2.37 |
| 8 | 35.6 | 0.12 | 0.61 | -0.49 | -2.40 | 3.16 |
| 9 | 40.6 | 1.03 | 1.51 | -0.48 | -1.41 | 3.94 |
| 10 | 46.0 | 1.96 | 2.43 | -0.47 | -0.39 | 4.72 |
| 11 | 51.8 | 2.90 | 3.34 | -0.44 | 0.65 | 5.50 |
| 12 | 57.8 | 3.80 | 4.21 | -0.41 | 1.66 | 6.24 |
| 13 | 64.6 | 4.75 | 5.12 | -0.37 | 2.73 | 7.01 |
| 14 | 71.9 | 5.67 | 6.00 | -0.33 | 3.78 | 7.76 |
| 15 | 79.8 | 6.59 | 6.87 | -0.28 | 4.84 | 8.50 |
| 16 | 87.5 | 7.40 | 7.64 | -0.24 | 5.79 | 9.14 |
| 17 | 97.1 | 8.31 | 8.51 | -0.19 | 6.84 | 9.87 |
| 18 | 107.9 | 9.21 | 9.36 | -0.15 | 7.89 | 10.60 |
| 19 | 120.0 | 10.11 | 10.23 | -0.11 | 8.94 | 11.33 |
| 20 | 133.5 | 10.99 | 11.07 | -0.09 | 9.95 | 12.04 |
| 21 | 148.7 | 11.84 | 11.91 | -0.07 | 10.94 | 12.74 |
| 22 | 166.1 | 12.68 | 12.75 | -0.07 | 11.91 | 13.45 |
| 23 | 185.9 | 13.51 | 13.58 | -0.07 | 12.85 | 14.15 |
| 24 | 206.3 | 14.24 | 14.33 | -0.08 | 13.68 | 14.76 |
| 25 | 232.3 | 15.05 | 15.15 | -0.10 | 14.58 | 15.46 |
| 26 | 262.8 | 15.85 | 15.98 | -0.13 | 15.46 | 16.17 |
| 27 | 298.3 | 16.65 | 16.80 | -0.15 | 16.32 | 16.87 |
| 28 | 332.8 | 17.31 | 17.48 | -0.17 | 17.05 | 17.44 |
| 29 | 382.5 | 18.13 | 18.32 | -0.19 | 17.92 | 18.17 |
| 30 | 443.0 | 18.96 | 19.15 | -0.19 | 18.80 | 18.91 |
| 31 | 518.2 | 19.81 | 19.98 | -0.17 | 19.71 | 19.66 |

The input-referred noise at 1 MHz, the output pole and HD3 at 0.5 Vppd output and 2 MHz of each code, from the model:

| Code | Noise tt (nV/rtHz) | Thermal tt (nV/rtHz) | 1/f tt (nV/rtHz) | Noise ss (nV/rtHz) | Noise ff (nV/rtHz) | f-3dB tt (MHz) | HD3 tt (dBc) |
|---|---|---|---|---|---|---|---|
| 0 | 218.55 | 91.25 | 198.59 | 237.89 | 210.92 | 24.1 | -39.1 |
| 1 | 198.81 | 82.88 | 180.71 | 217.63 | 191.13 | 24.1 | -30.0 |
| 2 | 180.91 | 75.39 | 164.46 | 198.98 | 173.53 | 24.2 | -26.9 |
| 3 | 164.35 | 68.53 | 149.38 | 181.45 | 157.51 | 24.2 | -25.7 |
| 4 | 149.12 | 62.29 | 135.49 | 165.10 | 142.97 | 24.2 | -25.5 |
| 5 | 134.57 | 56.39 | 122.19 | 149.27 | 129.27 | 24.2 | -26.1 |
| 6 | 121.70 | 51.23 | 110.40 | 135.11 | 117.27 | 24.3 | -27.2 |
| 7 | 109.83 | 46.51 | 99.50 | 121.91 | 106.30 | 24.3 | -29.0 |
| 8 | 98.78 | 42.15 | 89.33 | 109.50 | 96.15 | 24.4 | -31.3 |
| 9 | 88.77 | 38.24 | 80.11 | 98.17 | 87.00 | 24.4 | -34.5 |
| 10 | 79.46 | 34.63 | 71.51 | 87.57 | 78.50 | 24.4 | -38.7 |
| 11 | 70.92 | 31.35 | 63.62 | 77.80 | 70.73 | 24.5 | -45.0 |
| 12 | 63.42 | 28.49 | 56.66 | 69.18 | 63.88 | 24.6 | -57.3 |
| 13 | 56.26 | 25.77 | 50.01 | 60.95 | 57.32 | 24.6 | -56.1 |
| 14 | 49.95 | 23.39 | 44.14 | 53.70 | 51.52 | 24.7 | -50.0 |
| 15 | 44.24 | 21.24 | 38.81 | 47.14 | 46.22 | 24.8 | -48.3 |
| 16 | 39.66 | 19.52 | 34.53 | 41.88 | 41.98 | 24.9 | -48.2 |
| 17 | 35.01 | 17.77 | 30.17 | 36.59 | 37.57 | 24.9 | -49.0 |
| 18 | 30.86 | 16.21 | 26.26 | 31.91 | 33.57 | 25.1 | -50.3 |
| 19 | 27.15 | 14.80 | 22.76 | 27.76 | 29.93 | 25.2 | -52.1 |
| 20 | 23.93 | 13.57 | 19.71 | 24.21 | 26.71 | 25.3 | -54.1 |
| 21 | 21.14 | 12.48 | 17.06 | 21.17 | 23.86 | 25.4 | -56.2 |
| 22 | 18.67 | 11.51 | 14.70 | 18.52 | 21.27 | 25.6 | -58.6 |
| 23 | 16.54 | 10.64 | 12.67 | 16.28 | 18.98 | 25.8 | -60.9 |
| 24 | 14.87 | 9.94 | 11.06 | 14.54 | 17.16 | 25.9 | -63.0 |
| 25 | 13.24 | 9.23 | 9.49 | 12.89 | 15.31 | 26.2 | -65.3 |
| 26 | 11.82 | 8.58 | 8.13 | 11.48 | 13.66 | 26.4 | -67.5 |
| 27 | 10.59 | 8.00 | 6.94 | 10.28 | 12.20 | 26.7 | -69.6 |
| 28 | 9.69 | 7.55 | 6.07 | 9.40 | 11.14 | 26.9 | -71.3 |
| 29 | 8.71 | 7.04 | 5.13 | 8.46 | 9.93 | 27.3 | -73.3 |
| 30 | 7.84 | 6.56 | 4.30 | 7.65 | 8.86 | 27.7 | -75.3 |
| 31 | 7.07 | 6.11 | 3.57 | 6.92 | 7.91 | 28.2 | -77.2 |

At code 31 and tt the model gives 7.07 nV/rtHz against 7.13 nV/rtHz from .noise on the whole circuit, because it covers the branch, its loads and the 50 ohm sources but not the smaller sources in fg_cmfb, the bias and the string. Its HD3 comes from the static transfer of the branch pair and leaves out the output conductance of the loads and followers under the output swing. At code 31 and tt it gives -77.2 dBc, while the thd bench gives a THD of -66.0 dBc on the transistors, so take the model's HD3 as an estimate of the branch alone.

## Input range

The range bench finds the largest differential input for which THD at 2 MHz stays below -40 dBc, at five codes, on the whole circuit with every block extracted (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty). The input is the differential voltage of the driving stage ahead of its two 50 ohm resistors, as in the THD bench. The bench steps a 2 MHz tone through levels 3 dB apart from 0.05 to 1.6 Vppd, each held for half a cycle to settle and one cycle that is measured. It then runs three levels inside the first step that reaches the limit and interpolates THD in dB between the two levels either side, so the figures rest on levels 0.75 dB apart. The gain column is that of the ac bench.

| Code | Gain tt (dB) | Input tt (Vppd) | Input ss (Vppd) | Input ff (Vppd) | Output at that input, tt (Vppd) |
|---|---|---|---|---|---|
| 0 | -6.8 | 0.117 | 0.0997 | 0.185 | 0.0556 |
| 8 | 0.6 | 0.247 | 0.141 | 0.866 | 0.274 |
| 16 | 7.6 | 0.351 | 0.402 | 0.402 | 0.819 |
| 24 | 14.3 | 0.316 | 0.294 | 0.282 | 1.60 |
| 31 | 20.0 | 0.175 | 0.193 | 0.135 | 1.70 |

At the low codes the limit is set at the input. M1 sits close to the edge of saturation there, and the follower moves its drain towards that edge with the input. At the high codes the output swing sets it instead, which is why the input range falls again above the middle codes.

The model (`make model`, tables in `build/model`) finds its own largest input from the HD3 of the branch pair alone. It leaves out the loads and the output conductance under swing, so it can agree with the transistors only where the limit is set at the input. The table gives the transistor figure and the model's at each corner.

| Code | Transistors tt (Vppd) | Model tt (Vppd) | Transistors ss (Vppd) | Model ss (Vppd) | Transistors ff (Vppd) | Model ff (Vppd) |
|---|---|---|---|---|---|---|
| 0 | 0.117 | 0.118 | 0.0997 | 0.0960 | 0.185 | 0.183 |
| 8 | 0.247 | 0.228 | 0.141 | 0.147 | 0.866 | 1.06 |
| 16 | 0.351 | 0.355 | 0.402 | 0.396 | 0.402 | 0.421 |
| 24 | 0.316 | 0.357 | 0.294 | 0.290 | 0.282 | 0.500 |
| 31 | 0.175 | 0.424 | 0.193 | 0.358 | 0.135 | 0.571 |

## Test mode

While TEST_EN is low, GAIN and PD pass straight to the amplifier, with no clock. While TEST_EN is high, the sequencer (fg_sequencer) takes over the code and the power-down and runs the sequence below on TCLK.

| Phase | TCLK cycles | CODE | PD_INT | STROBE | Notes |
|---|---|---|---|---|---|
| TEST_EN rises | 2 to 3 | GAIN pins | PD pin | low | A two-flop synchroniser on TCLK delays entry. TSEL is latched at entry. |
| Wake wait | 64 | 0 | low | low | The amplifier powers up at code 0, whatever PD is. |
| Step n, for n from 0 to 31 | 16 each | n | low | high in the last 4 cycles | Sample the output while STROBE is high. |
| Hold | until TEST_EN falls | 31 | low | low |  |
| TEST_EN falls | none | GAIN pins | PD pin | low | Every flop clears at once, with no TCLK, and the test bus is released. |

At 20 MHz the wake wait lasts 3.2 us and each step 0.8 us. RST_N low clears the sequencer as TEST_EN low does. TSEL, latched at entry, selects which node a buffer copies onto ATB through an isolation resistor. The monitor is enabled one TCLK cycle after the latch and only in test mode.

| TSEL | Copied onto ATB |
|---|---|
| 0 | VC, the control voltage on the gates of M1 |
| 1 | VS, the sensed input common mode |
| 2 | VMID, the midpoint of the output loads |
| 3 | a copy of the bias current, from a mirrored diode |

## Plots

![Gain against code](plots/gain_vs_code.png)

Gain at 1 MHz against code at tt, ss and ff, from the ac bench (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty).

![Frequency response](plots/response_tt.png)

Differential gain from 100 kHz to 1 GHz at codes 0, 16 and 31, tt (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty).

![Input-referred noise](plots/noise_tt.png)

Input-referred noise density at code 31, tt, from .noise (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty), with the model's curve (build/model/tt).

![Output spectrum](plots/thd_spectrum_tt.png)

Output spectrum of the THD transient at code 31 and 0.5 Vppd, tt (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty).

![THD against input](plots/thd_vs_input_tt.png)

THD at 2 MHz against the differential input at codes 0, 16 and 31, tt, from the levels that the range bench leaves in its run folder (range.csv, extracted blocks, run build/signoff/freqgain, commit de7378d-dirty). Circles mark the largest input for -40 dBc.

![Wake-up](plots/wake_tt.png)

Differential output around the power-down release at codes 0, 16 and 31, tt (extracted blocks, run build/signoff/freqgain, commit de7378d-dirty).

### Layout

Each analog block is shown at its own scale, as drawn by its script in layout/ (build/gds). The title gives the cell name and the area from the block's own sign-off run. Every whole-circuit bench simulates the extracted netlists of these blocks. What each block matches, and how, is described in "freqgain design", section Layout.

![Layout of fg_core](plots/layout_fg_core.png)

![Layout of fg_dac](plots/layout_fg_dac.png)

![Layout of fg_vcbuf](plots/layout_fg_vcbuf.png)

![Layout of fg_cmfb](plots/layout_fg_cmfb.png)

![Layout of fg_bias](plots/layout_fg_bias.png)

![Layout of fg_testmux](plots/layout_fg_testmux.png)

## Runs

| Folder | Commit | Used for |
|---|---|---|
| `build/signoff/freqgain` | de7378d-dirty | results table, plots and transistor gain per code |
| `build/model` | model bench at tt, run folder build/signoff/freqgain/spec/model/tt | model tables and the model's noise curve |

This datasheet is written by `make datasheet`.
