# freqgain datasheet

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. A 5-bit code sets its gain at 1 MHz from -6.9 dB to 20.1 dB in steps of about 0.87 dB, and its input-referred noise at 1 MHz and maximum gain is 8.36 nV/rtHz (tt). The amplifier powers down between transmit bursts and is back within 0.1 dB of its gain at most 0.6 us after release. A production tester can step it through every code in a test mode.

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

The figures below come from the sign-off run build/signoff/freqgain, commit 60121f3. The Netlist column says what each bench simulated. "extracted core" means that fg_core was simulated from its extracted layout and every other block from its schematic with estimated wire loads, a mix that signoff's Status column calls "on the schematic". "model" marks a figure of the Python model, and "RTL in Icarus", "gates in Icarus" and "OpenROAD flow" mark the sequencer's own benches. Min and Max are taken over every corner and condition in the Over column, and Typ over those at tt.

| Parameter | Min | Typ (tt) | Max | Limit | Unit | Over | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Maximum gain at 1 MHz (code 31) | 19.91 | 20.05 | 20.05 | at least 18 | dB | tt, ss, ff | extracted core | met on the schematic |
| Minimum gain at 1 MHz (code 0) | -10.25 | -6.92 | -2.727 | at most 0 | dB | tt, ss, ff | extracted core | met on the schematic |
| Smallest rise in gain from one code to the next, over all 32 codes (two codes on one tap fail) | 0.6089 | 0.7147 | 0.788 | at least 0.01 | dB | tt, ss, ff | extracted core | met on the schematic |
| -3 dB bandwidth at maximum gain | 20.36 | 22.81 | 26.37 | at least 15 | MHz | tt, ss, ff | extracted core | met on the schematic |
| -3 dB bandwidth at maximum gain, stretch target at typical | 22.81 | 22.81 | 22.81 | at least 25 | MHz | tt | extracted core | missed on the schematic (stretch) |
| Input-referred noise at 1 MHz and maximum gain, from .noise | 8.089 | 8.36 | 9.547 | at most 12 | nV/rtHz | tt, ss, ff | extracted core | met on the schematic |
| Input-referred noise at 1 MHz and maximum gain, stretch target at typical | 8.36 | 8.36 | 8.36 | at most 8 | nV/rtHz | tt | extracted core | missed on the schematic (stretch) |
| THD at 0.5 Vppd output, 2 MHz, maximum gain | -68 | -66.35 | -59.27 | at most -40 | dBc | tt, ss, ff | extracted core | met on the schematic |
| THD at 0.5 Vppd output, 2 MHz, maximum gain, every mismatch sample at typical | -67.23 | -67.23 to -62.97 | -62.97 | at most -40 | dBc | tt (10 mismatch samples) | extracted core | met on the schematic |
| Untrimmed differential output offset at maximum gain, standard deviation over mismatch (reported) | 19.35 | 19.35 | 19.35 | no limit | mV | tt (sigma of 10 samples) | extracted core | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, at codes 0, 16 and 31 | 0.4 | 0.4 | 0.6 | at most 2 | us | tt, ss, ff | extracted core | met on the schematic |
| Supply power at maximum gain, from a transient | 1.434 | 1.434 | 1.434 | at most 1.6 | mW | tt | extracted core | met on the schematic |
| Supply current in power-down at 85 C | 0.004957 | 0.0237 to 0.02371 | 0.153 | at most 5 | uA | tt, ss, ff (temp 85) | extracted core | met on the schematic |
| Whole circuit wakes from power-down with code 31 on the pins and amplifies a 1 MHz tone, from a transient | 19.9 | 20.05 | 20.05 | at least 18 | dB | tt, ss, ff | extracted core | met on the schematic |
| Test sequence on the whole circuit: missing strobes, wrong wake wait and steps whose output does not rise | 0 | 0 | 0 | at most 0 |  | tt | extracted core | met on the schematic |
| Output common-mode loop phase margin | 73.77 | 74.66 to 99.22 | 100.8 | at least 45 | deg | tt, ss, ff | extracted core | met on the schematic |
| Vc buffer loop phase margin, with its string and gate load | 58.76 | 61.68 to 75.67 | 76.71 | at least 45 | deg | tt, ss, ff | extracted core | met on the schematic |
| Test-bus buffer loop phase margin, worst of its buffers, with 50 pF on ATB | 104.8 | 104.8 | 105.4 | at least 45 | deg | tt, ss, ff | schematic | met on the schematic |
| Bias current within 1% of final after a supply ramp and after power-down release | 0 | 0 to 0.3152 | 0.353 | at most 1 | us | tt, ss, ff | schematic | met on the schematic |
| Model maximum gain against the transistors, magnitude of the difference | 0.005036 | 0.06638 | 0.1173 | at most 0.5 | dB | tt, ss, ff | model | met on the schematic |
| Self-checking bench failures | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Outputs unknown after reset | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Routing violations after the stock flow | 0 | 0 | 0 | at most 0 |  | tt | OpenROAD flow | met |
| Setup slack at slow and fast corners, 5% derate | 7.947 | 7.947 | 7.947 | at least 0 | ns | tt | OpenROAD flow | met |
| Hold slack at slow and fast corners, 5% derate | 0.09 | 0.09 | 0.09 | at least 0 | ns | tt | OpenROAD flow | met |
| Largest distance of the output common mode from VDD/2 over the 32 codes | 20.92 | 20.92 | 36.54 | at most 100 | mV | tt, ss, ff | extracted core | met on the schematic |
| Maximum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | 19.46 | 19.6 to 20.41 | 20.53 | at least 18 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted core | met on the schematic |
| Minimum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | -13.63 | -9.806 to -4.583 | -1.35 | at most 0 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted core | met on the schematic |
| Sequencer flops left set at the end of the power-down run, gates on transistors with TCLK stopped | 0 | 0 | 0 | at most 0 |  | tt, ss, ff (temp 85) | extracted core | met on the schematic |
| Gain at code 31 after a 10 us supply ramp with PD low and no node hints, against the ac bench | 0.0002751 | 0.000331 | 0.0006981 | at most 0.1 | dB | tt, ss, ff | extracted core | met on the schematic |
| Self-checking bench failures on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Outputs unknown after reset on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Smallest rise in gain from one code to the next in the model's 32-code table | 0.6006 | 0.6983 | 0.7543 | at least 0.01 | dB | tt, ss, ff | model | met on the schematic |

The transistor benches are short. THD is measured at code 31 on a 6 us transient, of which 6 cycles of the 2 MHz tone are analysed, and the gain of every code only at 1 MHz. Full linearity against code and level and long spectra therefore come from the model.

## Gain and noise against code

The model (`make model`, tables in `build/model`) computes gain, output pole, thermal and 1/f noise and HD3 for each code from parameters that block simulations fit at each corner. Its maximum gain is compared with the transistor gain at code 31 from its own AC run at the same corner, and the last column gives the ac bench's figure for reference.

| Corner | Model max gain (dB) | Transistor max gain, model's AC run (dB) | Difference (dB) | Max gain, ac bench (dB) |
|---|---|---|---|---|
| tt | 19.99 | 20.05 | 0.066 | 20.05 |
| ss | 19.93 | 19.93 | 0.005 | 19.93 |
| ff | 19.79 | 19.91 | 0.117 | 19.91 |

The gain of each code at 1 MHz, from the model and from the transistors at tt (extracted core, run build/signoff/freqgain, commit 60121f3):

| Code | VC - VS (mV) | Model tt (dB) | Transistors tt (dB) | Model - transistors (dB) | Model ss (dB) | Model ff (dB) |
|---|---|---|---|---|---|---|
| 0 | 3.7 | -7.23 | -6.92 | -0.31 | -10.12 | -3.41 |
| 1 | 7.5 | -6.38 | -6.05 | -0.33 | -9.27 | -2.60 |
| 2 | 11.3 | -5.54 | -5.20 | -0.34 | -8.43 | -1.80 |
| 3 | 15.2 | -4.69 | -4.34 | -0.35 | -7.56 | -1.02 |
| 4 | 19.2 | -3.84 | -3.47 | -0.36 | -6.67 | -0.23 |
| 5 | 23.5 | -2.94 | -2.57 | -0.37 | -5.73 | 0.57 |
| 6 | 27.8 | -2.07 | -1.70 | -0.38 | -4.81 | 1.34 |
| 7 | 32.3 | -1.20 | -0.82 | -0.38 | -3.86 | 2.11 |
| 8 | 37.1 | -0.29 | 0.08 | -0.38 | -2.88 | 2.88 |
| 9 | 42.2 | 0.60 | 0.97 | -0.37 | -1.89 | 3.64 |
| 10 | 47.6 | 1.53 | 1.88 | -0.36 | -0.87 | 4.41 |
| 11 | 53.4 | 2.46 | 2.79 | -0.34 | 0.18 | 5.19 |
| 12 | 59.5 | 3.36 | 3.67 | -0.31 | 1.21 | 5.93 |
| 13 | 66.3 | 4.32 | 4.60 | -0.28 | 2.30 | 6.70 |
| 14 | 73.6 | 5.26 | 5.49 | -0.24 | 3.38 | 7.46 |
| 15 | 81.6 | 6.20 | 6.39 | -0.20 | 4.47 | 8.21 |
| 16 | 89.3 | 7.03 | 7.19 | -0.16 | 5.44 | 8.87 |
| 17 | 99.0 | 7.96 | 8.08 | -0.11 | 6.54 | 9.62 |
| 18 | 109.7 | 8.90 | 8.97 | -0.07 | 7.63 | 10.36 |
| 19 | 122.0 | 9.83 | 9.86 | -0.03 | 8.71 | 11.12 |
| 20 | 135.5 | 10.74 | 10.74 | -0.01 | 9.77 | 11.85 |
| 21 | 150.7 | 11.62 | 11.61 | +0.01 | 10.79 | 12.58 |
| 22 | 168.2 | 12.51 | 12.49 | +0.02 | 11.80 | 13.31 |
| 23 | 188.1 | 13.37 | 13.36 | +0.01 | 12.78 | 14.03 |
| 24 | 208.6 | 14.14 | 14.14 | +0.00 | 13.65 | 14.68 |
| 25 | 234.8 | 14.98 | 15.00 | -0.02 | 14.58 | 15.40 |
| 26 | 265.3 | 15.82 | 15.87 | -0.04 | 15.50 | 16.13 |
| 27 | 301.0 | 16.66 | 16.72 | -0.06 | 16.40 | 16.87 |
| 28 | 335.7 | 17.36 | 17.44 | -0.08 | 17.15 | 17.47 |
| 29 | 385.6 | 18.22 | 18.31 | -0.09 | 18.06 | 18.23 |
| 30 | 446.4 | 19.09 | 19.18 | -0.09 | 18.99 | 19.00 |
| 31 | 521.9 | 19.99 | 20.05 | -0.07 | 19.93 | 19.79 |

The input-referred noise at 1 MHz, the output pole and HD3 at 0.5 Vppd output and 2 MHz of each code, from the model:

| Code | Noise tt (nV/rtHz) | Thermal tt (nV/rtHz) | 1/f tt (nV/rtHz) | Noise ss (nV/rtHz) | Noise ff (nV/rtHz) | f-3dB tt (MHz) | HD3 tt (dBc) |
|---|---|---|---|---|---|---|---|
| 0 | 262.43 | 107.32 | 239.49 | 303.41 | 247.66 | 19.7 | -29.0 |
| 1 | 240.38 | 98.14 | 219.44 | 279.00 | 226.10 | 19.8 | -25.6 |
| 2 | 220.14 | 89.80 | 200.99 | 256.23 | 206.68 | 19.8 | -24.0 |
| 3 | 201.17 | 82.07 | 183.67 | 234.58 | 188.79 | 19.8 | -23.4 |
| 4 | 183.52 | 74.95 | 167.51 | 214.17 | 172.38 | 19.8 | -23.4 |
| 5 | 166.47 | 68.14 | 151.88 | 194.22 | 156.74 | 19.9 | -24.0 |
| 6 | 151.24 | 62.12 | 137.89 | 176.20 | 142.91 | 19.9 | -25.0 |
| 7 | 137.04 | 56.55 | 124.83 | 159.27 | 130.14 | 19.9 | -26.5 |
| 8 | 123.70 | 51.36 | 112.53 | 143.23 | 118.21 | 19.9 | -28.4 |
| 9 | 111.51 | 46.66 | 101.28 | 128.51 | 107.37 | 20.0 | -30.9 |
| 10 | 100.09 | 42.29 | 90.72 | 114.65 | 97.23 | 20.0 | -34.1 |
| 11 | 89.54 | 38.28 | 80.94 | 101.81 | 87.87 | 20.1 | -38.3 |
| 12 | 80.20 | 34.76 | 72.28 | 90.45 | 79.57 | 20.1 | -43.7 |
| 13 | 71.24 | 31.40 | 63.94 | 79.57 | 71.57 | 20.2 | -53.2 |
| 14 | 63.30 | 28.44 | 56.55 | 69.96 | 64.45 | 20.2 | -65.2 |
| 15 | 56.08 | 25.75 | 49.81 | 61.26 | 57.90 | 20.3 | -53.6 |
| 16 | 50.26 | 23.59 | 44.38 | 54.26 | 52.64 | 20.4 | -51.4 |
| 17 | 44.33 | 21.40 | 38.82 | 47.24 | 47.13 | 20.4 | -51.0 |
| 18 | 39.02 | 19.43 | 33.84 | 41.03 | 42.13 | 20.5 | -51.7 |
| 19 | 34.27 | 17.66 | 29.37 | 35.53 | 37.56 | 20.6 | -53.1 |
| 20 | 30.13 | 16.11 | 25.47 | 30.82 | 33.51 | 20.7 | -54.9 |
| 21 | 26.53 | 14.74 | 22.06 | 26.79 | 29.89 | 20.9 | -57.1 |
| 22 | 23.35 | 13.51 | 19.05 | 23.30 | 26.62 | 21.0 | -59.4 |
| 23 | 20.60 | 12.42 | 16.43 | 20.34 | 23.70 | 21.1 | -61.8 |
| 24 | 18.43 | 11.54 | 14.37 | 18.05 | 21.37 | 21.3 | -64.0 |
| 25 | 16.32 | 10.65 | 12.36 | 15.87 | 19.01 | 21.5 | -66.4 |
| 26 | 14.47 | 9.86 | 10.60 | 14.02 | 16.89 | 21.7 | -68.8 |
| 27 | 12.87 | 9.13 | 9.07 | 12.43 | 15.01 | 21.9 | -71.0 |
| 28 | 11.69 | 8.57 | 7.95 | 11.27 | 13.62 | 22.1 | -72.8 |
| 29 | 10.41 | 7.94 | 6.73 | 10.05 | 12.05 | 22.4 | -75.0 |
| 30 | 9.27 | 7.35 | 5.65 | 8.97 | 10.65 | 22.8 | -77.0 |
| 31 | 8.26 | 6.80 | 4.69 | 8.02 | 9.40 | 23.3 | -79.1 |

At code 31 and tt the model gives 8.26 nV/rtHz against 8.36 nV/rtHz from .noise on the whole circuit, because it covers the branch, its loads and the 50 ohm sources but not the smaller sources in fg_cmfb, the bias and the string. Its HD3 comes from the static transfer of the branch pair and leaves out the output conductance of the loads and followers under the output swing. At code 31 and tt it gives -79.1 dBc, while the thd bench gives a THD of -66.3 dBc on the transistors, so take the model's HD3 as an estimate of the branch alone.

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

Gain at 1 MHz against code at tt, ss and ff, from the ac bench (extracted core, run build/signoff/freqgain, commit 60121f3).

![Frequency response](plots/response_tt.png)

Differential gain from 100 kHz to 1 GHz at codes 0, 16 and 31, tt (extracted core, run build/signoff/freqgain, commit 60121f3).

![Input-referred noise](plots/noise_tt.png)

Input-referred noise density at code 31, tt, from .noise (extracted core, run build/signoff/freqgain, commit 60121f3), with the model's curve (build/model/tt).

![Output spectrum](plots/thd_spectrum_tt.png)

Output spectrum of the THD transient at code 31 and 0.5 Vppd, tt (extracted core, run build/signoff/freqgain, commit 60121f3).

![Wake-up](plots/wake_tt.png)

Differential output around the power-down release at codes 0, 16 and 31, tt (extracted core, run build/signoff/freqgain, commit 60121f3).

![Layout of fg_core](plots/fg_core_layout.png)

The core as drawn by layout/fg_core.py (build/gds/fg_core.gds), the layout whose extracted netlist every whole-circuit bench simulates.

## Runs

| Folder | Commit | Used for |
|---|---|---|
| `build/signoff/freqgain` | 60121f3 | results table, plots and transistor gain per code |
| `build/model` | model bench at tt, run folder build/signoff/freqgain/spec/model/tt | model tables and the model's noise curve |

This datasheet is written by `make datasheet`.
