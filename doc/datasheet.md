# freqgain datasheet

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. A 5-bit code sets its gain at 1 MHz from -6.9 dB to 20.0 dB in steps of about 0.87 dB, and its input-referred noise at 1 MHz and maximum gain is 8.36 nV/rtHz (tt). The amplifier powers down between transmit bursts and is back within 0.1 dB of its gain at most 0.8 us after release. A production tester can step it through every code in a test mode.

## How it works

The amplifier is built on the triode transconductor of "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II. Each half of the core (fg_core) is one branch of that circuit. A triode NMOS M1 has the control voltage VC on its gate and its source at VSS. Above it, a source follower M2 takes the input on its gate, drives the drain of M1 from its source and delivers the signal current at its drain, which is the output. M2 sits in its own isolated p-well with its body tied to its source, so it has no body effect.

The follower sets the drain voltage of M1, so the branch transconductance is the channel conductance of M1 (gds1, proportional to VC - VS) times the follower gain Af = gm2 / (gm2 + gds1). The gain is therefore close to K1 (VC - VS) RL times Af, the gain law of the reference with the follower gain added. The two halves are independent, and each output has a res_high_po load RL to the midpoint VMID, in parallel with a PMOS current source that carries the branch current. A replica of one branch sets that current at every code, and fg_cmfb trims the output common mode to VDD/2.

VC comes from a 5-bit resistor-string DAC (fg_dac). The string carries a current from the constant-gm bias (fg_bias), and a two-stage Miller amplifier (fg_vcbuf) drives its top so that the tap selected by the code sits at the input common mode VS. VC is a string node above every tap, so VC - VS is the string current times the resistance between VC and the selected tap, and no switch carries DC current. The string current follows the bias, so the gain is a ratio of like devices and like resistors and holds over process and temperature.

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

The figures below come from the sign-off run build/signoff/freqgain, commit 8e0ca6e. The Netlist column says what each bench simulated. "extracted blocks" means that all six analog blocks were simulated from their extracted layouts, with only the level above them (its sky130_fd_sc_hd input buffers and its estimates of the wires between blocks) and the bench's own elements as schematics. "model" marks a figure of the Python model, and "RTL in Icarus", "gates in Icarus" and "OpenROAD flow" mark the sequencer's own benches. Min and Max are taken over every corner and condition in the Over column, and Typ over those at tt.

| Parameter | Min | Typ (tt) | Max | Limit | Unit | Over | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Maximum gain at 1 MHz (code 31) | 19.81 | 20.03 | 20.03 | at least 18 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Minimum gain at 1 MHz (code 0) | -10.49 | -6.922 | -2.578 | at most 0 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Smallest rise in gain from one code to the next, over all 32 codes (two codes on one tap fail) | 0.6042 | 0.7149 | 0.796 | at least 0.01 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| -3 dB bandwidth at maximum gain | 20.29 | 22.79 | 26.43 | at least 15 | MHz | tt, ss, ff | extracted blocks | met on the schematic |
| -3 dB bandwidth at maximum gain, stretch target at typical | 22.79 | 22.79 | 22.79 | at least 25 | MHz | tt | extracted blocks | missed on the schematic (stretch) |
| Input-referred noise at 1 MHz and maximum gain, from .noise | 8.138 | 8.363 | 9.54 | at most 12 | nV/rtHz | tt, ss, ff | extracted blocks | met on the schematic |
| Input-referred noise at 1 MHz and maximum gain, stretch target at typical | 8.363 | 8.363 | 8.363 | at most 8 | nV/rtHz | tt | extracted blocks | missed on the schematic (stretch) |
| THD at 0.5 Vppd output, 2 MHz, maximum gain | -67.84 | -66.17 | -58.88 | at most -40 | dBc | tt, ss, ff | extracted blocks | met on the schematic |
| THD at 0.5 Vppd output, 2 MHz, maximum gain, every mismatch sample at typical | -66.76 | -66.76 to -64.61 | -64.61 | at most -40 | dBc | tt (10 mismatch samples) | extracted blocks | met on the schematic |
| Untrimmed differential output offset at maximum gain, standard deviation over mismatch (reported) | 14.59 | 14.59 | 14.59 | no limit | mV | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, at codes 0, 16 and 31 | 0.6 | 0.6 | 0.8 | at most 2 | us | tt, ss, ff | extracted blocks | met on the schematic |
| Supply power at maximum gain, from a transient | 1.446 | 1.446 | 1.446 | at most 1.6 | mW | tt | extracted blocks | met on the schematic |
| Supply current in power-down at 85 C | 0.00537 | 0.02296 to 0.023 | 0.1468 | at most 5 | uA | tt, ss, ff (temp 85) | extracted blocks | met on the schematic |
| Whole circuit wakes from power-down with code 31 on the pins and amplifies a 1 MHz tone, from a transient | 19.8 | 20.03 | 20.03 | at least 18 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Test sequence on the whole circuit: missing strobes, wrong wake wait and steps whose output does not rise | 0 | 0 | 0 | at most 0 |  | tt | extracted blocks | met on the schematic |
| Output common-mode loop phase margin | 55.24 | 56.72 to 78.6 | 79.53 | at least 45 | deg | tt, ss, ff | extracted blocks | met |
| Vc buffer loop phase margin, with its string and gate load | 56.55 | 61.12 to 75.15 | 75.65 | at least 45 | deg | tt, ss, ff | extracted blocks | met |
| Test-bus buffer loop phase margin, worst of its buffers, with 50 pF on ATB | 104.2 | 104.2 | 105.1 | at least 45 | deg | tt, ss, ff | extracted fg_bias, fg_testmux | met |
| Bias current within 1% of final after a supply ramp and after power-down release | 0 | 0.02988 to 0.3375 | 0.3807 | at most 1 | us | tt, ss, ff | extracted fg_bias, fg_testmux | met |
| Model maximum gain against the transistors, magnitude of the difference | 0.008471 | 0.06206 | 0.1089 | at most 0.5 | dB | tt, ss, ff | model | met |
| Self-checking bench failures | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Outputs unknown after reset | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Routing violations after the stock flow | 0 | 0 | 0 | at most 0 |  | tt | OpenROAD flow | met |
| Setup slack at slow and fast corners, 5% derate | 7.947 | 7.947 | 7.947 | at least 0 | ns | tt | OpenROAD flow | met |
| Hold slack at slow and fast corners, 5% derate | 0.09 | 0.09 | 0.09 | at least 0 | ns | tt | OpenROAD flow | met |
| Largest distance of the output common mode from VDD/2 over the 32 codes | 10.25 | 10.25 | 22.51 | at most 100 | mV | tt, ss, ff | extracted blocks | met on the schematic |
| Largest distance of the output common mode from VDD/2 over the 32 codes, every mismatch sample at typical | 9.145 | 9.145 to 43.82 | 43.82 | at most 100 | mV | tt (10 mismatch samples) | extracted blocks | met on the schematic |
| Gain at code 0 and 1 MHz, standard deviation over mismatch (reported) | 1.008 | 1.008 | 1.008 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 16 and 1 MHz, standard deviation over mismatch (reported) | 0.5941 | 0.5941 | 0.5941 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 31 and 1 MHz, standard deviation over mismatch (reported) | 0.2823 | 0.2823 | 0.2823 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Maximum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | 19.36 | 19.58 to 20.39 | 20.41 | at least 18 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| Minimum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | -13.93 | -9.825 to -4.571 | -1.211 | at most 0 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| From power-down release to within 0.1 dB of final gain, with the code changed from 31 to 0 or 0 to 31 in power-down | 0.6 | 0.8 | 1.4 | at most 2 | us | tt, ss, ff | extracted blocks | met on the schematic |
| Sequencer flops left set at the end of the power-down run, gates on transistors with TCLK stopped | 0 | 0 | 0 | at most 0 |  | tt, ss, ff (temp 85) | extracted blocks | met on the schematic |
| Gain at code 31 after a 10 us supply ramp with PD low and no node hints, against the ac bench | 0.0002733 | 0.0003364 | 0.0007447 | at most 0.1 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Self-checking bench failures on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Outputs unknown after reset on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Smallest rise in gain from one code to the next in the model's 32-code table | 0.5976 | 0.6993 | 0.7611 | at least 0.01 | dB | tt, ss, ff | model | met |

The transistor benches are short. THD is measured at code 31 on a 6 us transient, of which 6 cycles of the 2 MHz tone are analysed, and the gain of every code only at 1 MHz. Full linearity against code and level and long spectra therefore come from the model.

## Gain and noise against code

The model (`make model`, tables in `build/model`) computes gain, output pole, thermal and 1/f noise and HD3 for each code from parameters that block simulations fit at each corner. Its maximum gain is compared with the transistor gain at code 31 from its own AC run at the same corner, and the last column gives the ac bench's figure for reference.

| Corner | Model max gain (dB) | Transistor max gain, model's AC run (dB) | Difference (dB) | Max gain, ac bench (dB) |
|---|---|---|---|---|
| tt | 19.97 | 20.03 | 0.062 | 20.03 |
| ss | 19.80 | 19.81 | 0.008 | 19.81 |
| ff | 19.83 | 19.94 | 0.109 | 19.94 |

The gain of each code at 1 MHz, from the model and from the transistors at tt (extracted blocks, run build/signoff/freqgain, commit 8e0ca6e):

| Code | VC - VS (mV) | Model tt (dB) | Transistors tt (dB) | Model - transistors (dB) | Model ss (dB) | Model ff (dB) |
|---|---|---|---|---|---|---|
| 0 | 3.8 | -7.27 | -6.92 | -0.35 | -10.36 | -3.35 |
| 1 | 7.5 | -6.43 | -6.06 | -0.37 | -9.52 | -2.53 |
| 2 | 11.3 | -5.59 | -5.20 | -0.39 | -8.68 | -1.73 |
| 3 | 15.2 | -4.74 | -4.34 | -0.40 | -7.82 | -0.94 |
| 4 | 19.2 | -3.89 | -3.48 | -0.41 | -6.94 | -0.16 |
| 5 | 23.5 | -2.99 | -2.57 | -0.42 | -6.01 | 0.65 |
| 6 | 27.8 | -2.13 | -1.70 | -0.42 | -5.09 | 1.42 |
| 7 | 32.3 | -1.25 | -0.82 | -0.43 | -4.15 | 2.19 |
| 8 | 37.1 | -0.35 | 0.08 | -0.42 | -3.18 | 2.96 |
| 9 | 42.1 | 0.55 | 0.98 | -0.43 | -2.19 | 3.72 |
| 10 | 47.5 | 1.47 | 1.87 | -0.40 | -1.17 | 4.50 |
| 11 | 53.3 | 2.41 | 2.78 | -0.37 | -0.12 | 5.27 |
| 12 | 59.3 | 3.31 | 3.66 | -0.35 | 0.91 | 6.01 |
| 13 | 66.1 | 4.27 | 4.58 | -0.31 | 2.00 | 6.78 |
| 14 | 73.4 | 5.21 | 5.48 | -0.27 | 3.08 | 7.54 |
| 15 | 81.4 | 6.15 | 6.37 | -0.22 | 4.18 | 8.29 |
| 16 | 89.1 | 6.98 | 7.16 | -0.18 | 5.16 | 8.94 |
| 17 | 98.7 | 7.92 | 8.05 | -0.13 | 6.27 | 9.69 |
| 18 | 109.4 | 8.85 | 8.94 | -0.09 | 7.37 | 10.43 |
| 19 | 121.6 | 9.79 | 9.84 | -0.05 | 8.47 | 11.18 |
| 20 | 135.1 | 10.70 | 10.72 | -0.02 | 9.54 | 11.91 |
| 21 | 150.3 | 11.59 | 11.59 | +0.00 | 10.57 | 12.64 |
| 22 | 167.7 | 12.47 | 12.46 | +0.01 | 11.60 | 13.37 |
| 23 | 187.6 | 13.34 | 13.33 | +0.01 | 12.59 | 14.09 |
| 24 | 208.0 | 14.11 | 14.11 | -0.00 | 13.46 | 14.73 |
| 25 | 234.1 | 14.95 | 14.97 | -0.02 | 14.41 | 15.45 |
| 26 | 264.5 | 15.80 | 15.84 | -0.04 | 15.33 | 16.18 |
| 27 | 300.1 | 16.63 | 16.70 | -0.06 | 16.24 | 16.91 |
| 28 | 334.7 | 17.33 | 17.41 | -0.08 | 17.00 | 17.51 |
| 29 | 384.4 | 18.19 | 18.28 | -0.09 | 17.92 | 18.27 |
| 30 | 445.0 | 19.07 | 19.16 | -0.09 | 18.85 | 19.04 |
| 31 | 520.4 | 19.97 | 20.03 | -0.06 | 19.80 | 19.83 |

The input-referred noise at 1 MHz, the output pole and HD3 at 0.5 Vppd output and 2 MHz of each code, from the model:

| Code | Noise tt (nV/rtHz) | Thermal tt (nV/rtHz) | 1/f tt (nV/rtHz) | Noise ss (nV/rtHz) | Noise ff (nV/rtHz) | f-3dB tt (MHz) | HD3 tt (dBc) |
|---|---|---|---|---|---|---|---|
| 0 | 261.79 | 107.69 | 238.61 | 303.75 | 248.12 | 19.7 | -29.5 |
| 1 | 239.83 | 98.49 | 218.67 | 279.65 | 226.41 | 19.8 | -25.8 |
| 2 | 219.67 | 90.13 | 200.33 | 257.14 | 206.88 | 19.8 | -24.1 |
| 3 | 200.77 | 82.39 | 183.09 | 235.70 | 188.89 | 19.8 | -23.5 |
| 4 | 183.18 | 75.24 | 167.02 | 215.44 | 172.41 | 19.8 | -23.5 |
| 5 | 166.19 | 68.42 | 151.46 | 195.60 | 156.71 | 19.9 | -24.0 |
| 6 | 151.00 | 62.37 | 137.52 | 177.64 | 142.83 | 19.9 | -25.0 |
| 7 | 136.85 | 56.78 | 124.51 | 160.74 | 130.03 | 19.9 | -26.4 |
| 8 | 123.54 | 51.57 | 112.26 | 144.69 | 118.08 | 19.9 | -28.4 |
| 9 | 111.38 | 46.86 | 101.05 | 129.93 | 107.23 | 20.0 | -30.8 |
| 10 | 99.98 | 42.47 | 90.51 | 116.00 | 97.09 | 20.0 | -34.0 |
| 11 | 89.45 | 38.44 | 80.77 | 103.09 | 87.73 | 20.1 | -38.1 |
| 12 | 80.13 | 34.90 | 72.12 | 91.63 | 79.43 | 20.1 | -43.5 |
| 13 | 71.17 | 31.52 | 63.81 | 80.63 | 71.44 | 20.2 | -52.9 |
| 14 | 63.25 | 28.55 | 56.44 | 70.91 | 64.33 | 20.2 | -65.9 |
| 15 | 56.03 | 25.85 | 49.71 | 62.09 | 57.80 | 20.3 | -53.6 |
| 16 | 50.23 | 23.69 | 44.30 | 55.00 | 52.56 | 20.3 | -51.3 |
| 17 | 44.31 | 21.48 | 38.75 | 47.87 | 47.07 | 20.4 | -50.9 |
| 18 | 39.00 | 19.50 | 33.78 | 41.55 | 42.08 | 20.5 | -51.6 |
| 19 | 34.24 | 17.71 | 29.31 | 35.95 | 37.52 | 20.6 | -53.0 |
| 20 | 30.11 | 16.15 | 25.41 | 31.17 | 33.47 | 20.7 | -54.8 |
| 21 | 26.51 | 14.78 | 22.01 | 27.07 | 29.87 | 20.8 | -56.9 |
| 22 | 23.33 | 13.54 | 19.00 | 23.52 | 26.60 | 21.0 | -59.3 |
| 23 | 20.58 | 12.45 | 16.39 | 20.51 | 23.69 | 21.1 | -61.7 |
| 24 | 18.42 | 11.57 | 14.33 | 18.19 | 21.36 | 21.3 | -63.9 |
| 25 | 16.30 | 10.68 | 12.32 | 15.98 | 19.00 | 21.5 | -66.3 |
| 26 | 14.46 | 9.88 | 10.57 | 14.10 | 16.88 | 21.7 | -68.7 |
| 27 | 12.87 | 9.15 | 9.05 | 12.51 | 15.00 | 21.9 | -70.9 |
| 28 | 11.69 | 8.59 | 7.92 | 11.34 | 13.62 | 22.1 | -72.7 |
| 29 | 10.40 | 7.95 | 6.71 | 10.10 | 12.04 | 22.4 | -74.9 |
| 30 | 9.27 | 7.36 | 5.63 | 9.02 | 10.64 | 22.8 | -76.9 |
| 31 | 8.26 | 6.81 | 4.68 | 8.07 | 9.39 | 23.2 | -79.0 |

At code 31 and tt the model gives 8.26 nV/rtHz against 8.36 nV/rtHz from .noise on the whole circuit, because it covers the branch, its loads and the 50 ohm sources but not the smaller sources in fg_cmfb, the bias and the string. Its HD3 comes from the static transfer of the branch pair and leaves out the output conductance of the loads and followers under the output swing. At code 31 and tt it gives -79.0 dBc, while the thd bench gives a THD of -66.2 dBc on the transistors, so take the model's HD3 as an estimate of the branch alone.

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

Gain at 1 MHz against code at tt, ss and ff, from the ac bench (extracted blocks, run build/signoff/freqgain, commit 8e0ca6e).

![Frequency response](plots/response_tt.png)

Differential gain from 100 kHz to 1 GHz at codes 0, 16 and 31, tt (extracted blocks, run build/signoff/freqgain, commit 8e0ca6e).

![Input-referred noise](plots/noise_tt.png)

Input-referred noise density at code 31, tt, from .noise (extracted blocks, run build/signoff/freqgain, commit 8e0ca6e), with the model's curve (build/model/tt).

![Output spectrum](plots/thd_spectrum_tt.png)

Output spectrum of the THD transient at code 31 and 0.5 Vppd, tt (extracted blocks, run build/signoff/freqgain, commit 8e0ca6e).

![Wake-up](plots/wake_tt.png)

Differential output around the power-down release at codes 0, 16 and 31, tt (extracted blocks, run build/signoff/freqgain, commit 8e0ca6e).

![Layout of the six blocks](plots/blocks_layout.png)

The six analog blocks at one scale, from the left fg_core, fg_dac, fg_vcbuf, fg_cmfb, fg_bias and fg_testmux, as drawn by their scripts in layout/ (build/gds). Every whole-circuit bench simulates their extracted netlists.

## Runs

| Folder | Commit | Used for |
|---|---|---|
| `build/signoff/freqgain` | 8e0ca6e | results table, plots and transistor gain per code |
| `build/model` | model bench at tt, run folder build/signoff/freqgain/spec/model/tt | model tables and the model's noise curve |

This datasheet is written by `make datasheet`.
