# freqgain datasheet

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. A 5-bit code sets its gain at 1 MHz from -6.9 dB to 20.0 dB in steps of about 0.87 dB, and its input-referred noise at 1 MHz and maximum gain is 6.29 nV/rtHz (tt). The amplifier powers down between transmit bursts and is back within 0.1 dB of its gain at most 0.6 us after release. A production tester can step it through every code in a test mode.

## How it works

The amplifier is built on the triode transconductor of "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II. Each half of the core (fg_core) is one branch of that circuit. A triode NMOS M1 has the control voltage VC on its gate and its source at VSS. Above it, a source follower M2 takes the input on its gate, drives the drain of M1 from its source and delivers the signal current at its drain, which is the output. M2 sits in its own isolated p-well with its body tied to its source, so it has no body effect.

The follower sets the drain voltage of M1, so the branch transconductance is the channel conductance of M1 (gds1, proportional to VC - VS) times the follower gain Af = gm2 / (gm2 + gds1). The gain is therefore close to K1 (VC - VS) RL times Af, the gain law of the reference with the follower gain added. The two halves are independent, and each output has a res_high_po load RL to the midpoint VMID, in parallel with a PMOS current source that carries the branch current. A replica of one branch sets that current at every code, and fg_cmfb trims the output common mode to VDD/2.

Each M1 is built from nine matched units in three gate groups. Codes 0 to 10 (range A) turn on one unit, codes 11 to 21 (range B) three and codes 22 to 31 (range C) all nine, so the ranges differ by 9.5 dB by the count of identical units, and the low codes keep M1 far from the edge of saturation. A range decoder (fg_decoder) turns the code into the group enables and a tap of the string. It holds its outputs while any code bit moves, so a code whose bits arrive up to 2 ns apart never passes through a third range.

VC comes from a resistor-string DAC (fg_dac) with one tap per code, each set for its range. The string carries a current from the constant-gm bias (fg_bias), and a two-stage Miller amplifier (fg_vcbuf) drives its top so that the selected tap sits at the input common mode VS. VC is a string node above every tap, so VC - VS is the string current times the resistance between VC and the selected tap, and no switch carries DC current. The string current follows the bias, so K1 (VC - VS) RL is a ratio of like devices and like resistors.

The gain follows M1's margin from the edge of saturation (gds1/K1 in the model), which is VC - VS plus a residue set by the thresholds of M1 and M2, by the follower's current and by the follower source voltage that VCMI sets. The ranges keep that margin large at every code, 123 mV at code 0 (VC - VS 204 mV) and 540 mV at code 31 (VC - VS 520 mV) at tt, so the ratio of like devices and resistors sets most of the gain. The residue still moves with process, temperature and the driver's common mode, most at the bottom of each range. Code 31 spans 19.63 to 20.03 dB over tt, ss and ff, and 19.05 to 20.42 dB with the supply and common-mode edges. Code 0 gives -8.93 dB at ss, -6.90 dB at tt and -4.97 dB at ff, and -9.44 to -4.80 dB with the edges. Over 10 mismatch samples at tt, the standard deviation of the gain is 0.58 dB at code 0, 0.37 dB at code 16 and 0.24 dB at code 31 (30 samples at the ends of the ranges are in Gain ranges). The gains come from the sign-off run build/signoff/freqgain, commit ae1ab1a, with all six analog blocks extracted, and the margins from the model's tables in `build/model`.

The driving stage must set its output common mode to VCMI, which a replica of the follower provides, so the follower sources sit about 0.1 V above VSS at every corner. The gain depends on this common mode, most at the low codes, which is why the driver must stay within 25 mV of VCMI.

PD high switches off the bias, the common-mode loop, the VC buffer and the string. VC is disconnected from the string and held on a capacitor, and it is reconnected shortly after release, once the string carries its current again, so the gain returns without a slow ramp of VC.

```
 INP,INN ──50 Ω── fg_core: follower M2 over triode M1 (nine units in groups G1, G2, G3) ── OUTP,OUTN (1 pF each)
                    │ VC (M1 gates)   VS (input CM)   VMID (load midpoint)   VCP (load gates)   G2EN, G3EN
 GAIN[4:0],PD ──┐   │
 TEST_EN,TCLK ──┤ fg_sequencer ── CODE[4:0] ── fg_decoder ── SEL[4:0] ── fg_dac: string, tap tree, VC hold ── TAP ─┐
 RST_N,TSEL ────┘      │ PD_INT, TMUX_EN[3:0]     └── G2EN, G3EN to fg_core         fg_vcbuf: holds TAP at VS
                       │                                                           fg_cmfb: trims the load replica
                       └──────────────────────────────────────────────────────── fg_bias: constant-gm reference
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

The figures below come from the sign-off run build/signoff/freqgain, commit ae1ab1a. The Netlist column says what each bench simulated. "extracted blocks" means that all six analog blocks were simulated from their extracted layouts, with only the level above them (its sky130_fd_sc_hd input buffers and its estimates of the wires between blocks) and the bench's own elements as schematics. "model" marks a figure of the Python model, and "RTL in Icarus", "gates in Icarus" and "OpenROAD flow" mark the sequencer's own benches. Min and Max are taken over every corner and condition in the Over column, and Typ over those at tt.

| Parameter | Min | Typ (tt) | Max | Limit | Unit | Over | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Maximum gain at 1 MHz (code 31) | 19.63 | 19.96 | 20.03 | at least 18 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Minimum gain at 1 MHz (code 0) | -8.934 | -6.897 | -4.965 | at most 0 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Smallest rise in gain from one code to the next, over all 32 codes (two codes on one tap fail) | 0.5592 | 0.6746 | 0.6746 | at least 0.01 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| -3 dB bandwidth at maximum gain | 24.15 | 27.18 | 31.57 | at least 15 | MHz | tt, ss, ff | extracted blocks | met on the schematic |
| -3 dB bandwidth at maximum gain, stretch target at typical | 27.18 | 27.18 | 27.18 | at least 25 | MHz | tt | extracted blocks | met on the schematic (stretch) |
| Input-referred noise at 1 MHz and maximum gain, from .noise | 6.293 | 6.293 | 6.525 | at most 12 | nV/rtHz | tt, ss, ff | extracted blocks | met on the schematic |
| Input-referred noise at 1 MHz and maximum gain, stretch target at typical | 6.293 | 6.293 | 6.293 | at most 8 | nV/rtHz | tt | extracted blocks | met on the schematic (stretch) |
| THD at 0.5 Vppd output, 2 MHz, maximum gain | -67.44 | -66.23 | -59.42 | at most -40 | dBc | tt, ss, ff | extracted blocks | met on the schematic |
| THD at 0.5 Vppd output, 2 MHz, maximum gain, every mismatch sample at typical | -66.8 | -66.8 to -63.01 | -63.01 | at most -40 | dBc | tt (10 mismatch samples) | extracted blocks | met on the schematic |
| Untrimmed differential output offset at maximum gain, standard deviation over mismatch (reported) | 8.809 | 8.809 | 8.809 | no limit | mV | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, at codes 0, 16 and 31 | 0.4 | 0.4 | 0.6 | at most 2 | us | tt, ss, ff | extracted blocks | met on the schematic |
| Supply power at maximum gain, from a transient | 1.524 | 1.524 | 1.524 | at most 1.6 | mW | tt | extracted blocks | met on the schematic |
| Supply current in power-down at 85 C | 0.00737 | 0.03555 to 0.03559 | 0.2346 | at most 5 | uA | tt, ss, ff (temp 85) | extracted blocks | missed at ss with the decoder's gates on transistors (37 uA); the figures leave the decoder out |
| Whole circuit wakes from power-down with code 31 on the pins and amplifies a 1 MHz tone, from a transient | 19.63 | 19.96 | 20.02 | at least 18 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Test sequence on the whole circuit: missing strobes, wrong wake wait and steps whose output does not rise | 0 | 0 | 0 | at most 0 |  | tt | extracted blocks | met on the schematic |
| Output common-mode loop phase margin | 52.64 | 54.57 to 81.17 | 82.29 | at least 45 | deg | tt, ss, ff | extracted blocks | met |
| Vc buffer loop phase margin, with its string and gate load | 47.66 | 52.47 to 66.02 | 68.5 | at least 45 | deg | tt, ss, ff | extracted blocks | met |
| Test-bus buffer loop phase margin, worst of its buffers, with 50 pF on ATB | 104.2 | 104.2 | 105.1 | at least 45 | deg | tt, ss, ff | extracted fg_bias, fg_testmux | met |
| Bias current within 1% of final after a supply ramp and after power-down release | 0 | 0.02988 to 0.3375 | 0.3807 | at most 1 | us | tt, ss, ff | extracted fg_bias, fg_testmux | met |
| Model maximum gain against the transistors, magnitude of the difference | 0.009358 | 0.02155 | 0.04523 | at most 0.5 | dB | tt, ss, ff | model | met on the schematic |
| Self-checking bench failures | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Outputs unknown after reset | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Routing violations after the stock flow | 0 | 0 | 0 | at most 0 |  | tt | OpenROAD flow | met |
| Setup slack at slow and fast corners, 5% derate | 7.939 | 7.939 | 7.939 | at least 0 | ns | tt | OpenROAD flow | met |
| Hold slack at slow and fast corners, 5% derate | 0.306 | 0.306 | 0.306 | at least 0 | ns | tt | OpenROAD flow | met |
| Largest differential input for -40 dBc THD at 2 MHz, code 0, typical | 1.298 | 1.298 | 1.298 | at least 0.5 | Vppd | tt | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 0, slow and fast corners | 0.5814 |  | 1.028 | at least 0.3 | Vppd | ss, ff | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 10, typical | 0.6793 | 0.6793 | 0.6793 | at least 0.5 | Vppd | tt | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 10, slow and fast corners | 0.5677 |  | 0.895 | at least 0.3 | Vppd | ss, ff | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 11, typical | 0.5244 | 0.5244 | 0.5244 | at least 0.5 | Vppd | tt | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 11, slow and fast corners | 0.5648 |  | 0.6481 | at least 0.3 | Vppd | ss, ff | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 21, typical | 0.4827 | 0.4827 | 0.4827 | at least 0.5 | Vppd | tt | extracted blocks | missed on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 21, slow and fast corners | 0.4376 |  | 0.4587 | at least 0.3 | Vppd | ss, ff | extracted blocks | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 31 (reported) | 0.1344 | 0.1769 | 0.1979 | no limit | Vppd | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, with the code changed from 31 to 0 or 0 to 31 in power-down | 0.6 | 1 | 1.4 | at most 2 | us | tt, ss, ff | extracted blocks | met on the schematic |
| Gain at code 31 after a 10 us supply ramp with PD low and no node hints, against the ac bench | 0.0002712 | 0.0003265 | 0.0007067 | at most 0.1 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Longest time a range enable is wrong across the 10/11, 21/22 and 15/16 steps with 1 and 2 ns of bit skew, synthesised decoder on transistors | 0 | 0 | 0 | at most 0 | ns | tt, ss, ff | schematic | met on the schematic |
| Steps of the synthesised decoder on transistors that end at a wrong output or move an output more than once | 0 | 0 | 0 | at most 0 |  | tt, ss, ff | schematic | met on the schematic |
| From the last code bit to the last output move, synthesised decoder on transistors | 5.178 | 6.474 | 6.474 | at most 100 | ns | tt, ss, ff | schematic | met on the schematic |
| Longest time TAP shows a code other than the old or the new one during a step (reported) | 0.0939 | 0.1193 | 0.1861 | no limit | ns | tt, ss, ff | schematic | measured on the schematic (stretch) |
| From a code step 9 to 12, 20 to 23 or 23 to 20 with 1 ns of bit skew under a 1 MHz tone, to within 0.1 dB of the final gain, decoder on transistors | 0.2576 | 0.3704 to 0.3952 | 0.4218 | at most 0.5 | us | tt, ss, ff (first 9 and 20 and 23) | extracted blocks | met on the schematic |
| Largest gain error against the final gain after the same code steps (reported) | 2.193 | 3.687 to 5.405 | 8.231 | no limit | dB | tt, ss, ff (first 9 and 20 and 23) | extracted blocks | measured on the schematic (stretch) |
| Largest output common-mode excursion after the same code steps (reported) | 225.8 | 294.1 to 370.3 | 551.3 | no limit | mV | tt, ss, ff (first 9 and 20 and 23) | extracted blocks | measured on the schematic (stretch) |
| Largest distance of the output common mode from VDD/2 over the 32 codes | 11.13 | 11.13 | 21.55 | at most 100 | mV | tt, ss, ff | extracted blocks | met on the schematic |
| Largest distance of the output common mode from VDD/2 over the 32 codes, every mismatch sample at typical | 6.093 | 6.093 to 63.04 | 63.04 | at most 100 | mV | tt (10 mismatch samples) | extracted blocks | met on the schematic |
| Gain at code 0 and 1 MHz, standard deviation over mismatch (reported) | 0.5751 | 0.5751 | 0.5751 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 16 and 1 MHz, standard deviation over mismatch (reported) | 0.3718 | 0.3718 | 0.3718 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 31 and 1 MHz, standard deviation over mismatch (reported) | 0.2448 | 0.2448 | 0.2448 | no limit | dB | tt (sigma of 10 samples) | extracted blocks | measured on the schematic (stretch) |
| Gain at code 0 and 1 MHz, standard deviation over 30 mismatch samples | 0.6534 | 0.6534 | 0.6534 | at most 0.2 | dB | tt (sigma of 30 samples) | extracted blocks | missed on the schematic |
| Gain at code 10 and 1 MHz, standard deviation over 30 mismatch samples | 0.4479 | 0.4479 | 0.4479 | at most 0.2 | dB | tt (sigma of 30 samples) | extracted blocks | missed on the schematic |
| Gain at code 11 and 1 MHz, standard deviation over 30 mismatch samples | 0.5081 | 0.5081 | 0.5081 | at most 0.2 | dB | tt (sigma of 30 samples) | extracted blocks | missed on the schematic |
| Gain at code 21 and 1 MHz, standard deviation over 30 mismatch samples | 0.3725 | 0.3725 | 0.3725 | at most 0.2 | dB | tt (sigma of 30 samples) | extracted blocks | missed on the schematic |
| Gain at code 22 and 1 MHz, standard deviation over 30 mismatch samples | 0.4321 | 0.4321 | 0.4321 | at most 0.2 | dB | tt (sigma of 30 samples) | extracted blocks | missed on the schematic |
| Gain at code 31 and 1 MHz, standard deviation over 30 mismatch samples | 0.3044 | 0.3044 | 0.3044 | at most 0.2 | dB | tt (sigma of 30 samples) | extracted blocks | missed on the schematic |
| Gain at code 0 over the gain from input common mode to differential output, 1 MHz, every one of 30 mismatch samples | 20.17 | 20.17 to 56.91 | 56.91 | at least 40 | dB | tt (30 mismatch samples) | extracted blocks | missed on the schematic |
| Gain at code 31 over the gain from input common mode to differential output, 1 MHz, every one of 30 mismatch samples | 43.05 | 43.05 to 80.02 | 80.02 | at least 40 | dB | tt (30 mismatch samples) | extracted blocks | met on the schematic |
| Input common mode to differential output at code 0 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -47.72 | -47.72 to -34.98 | -34.98 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Input common mode to differential output at code 31 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -46.44 | -46.44 to -27.19 | -27.19 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Supply to differential output at code 0 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -69.35 | -69.35 to -50.32 | -50.32 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Supply to differential output at code 31 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | -58.6 | -58.6 to -49.55 | -49.55 | no limit | dB | tt (10 mismatch samples) | extracted blocks | measured on the schematic (stretch) |
| Supply to output common mode at code 0 and 1 MHz (reported, the greatest is the worst) | -4.95 | -4.945 | -4.919 | no limit | dB | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Supply to output common mode at code 31 and 1 MHz (reported, the greatest is the worst) | -4.344 | -4.344 | -4.288 | no limit | dB | tt, ss, ff | extracted blocks | measured on the schematic (stretch) |
| Maximum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | 19.05 | 19.39 to 20.42 | 20.42 | at least 18 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| Minimum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | -9.438 | -7.422 to -6.45 | -4.803 | at most 0 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| Maximum gain 1 dB over its limit at both supply edges, with the driver's common mode 25 mV either side of VCMI | 19.05 | 19.39 to 20.42 | 20.42 | at least 19 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| Minimum gain 1 dB under its limit at both supply edges, with the driver's common mode 25 mV either side of VCMI | -9.438 | -7.422 to -6.45 | -4.803 | at most -1 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | met on the schematic |
| Largest distance of any code's gain at 1 MHz from the stated line, -6.6 dB at code 0 and 0.855 dB a code | 0.6417 | 0.6417 | 2.334 | at most 1.5 | dB | tt, ss, ff | extracted blocks | missed on the schematic |
| Largest distance from the stated line at codes 0, 10, 11, 21, 22 and 31, at both supply edges with the driver's common mode 25 mV either side of VCMI | 0.6868 | 0.6868 to 1.08 | 2.838 | at most 1.5 | dB | tt, ss, ff (cm_offset -0.025 and 0.025, vdd 1.71 and 1.89) | extracted blocks | missed on the schematic |
| Smallest rise in gain at 1 MHz from one code to the next over the 32 codes | 0.5592 | 0.6746 | 0.6746 | at least 0.5 | dB | tt, ss, ff | extracted blocks | met on the schematic |
| Largest rise in gain at 1 MHz from one code to the next over the 32 codes | 1.069 | 1.575 | 2.501 | at most 1.2 | dB | tt, ss, ff | extracted blocks | missed on the schematic |
| Sequencer flops left set at the end of the power-down run, gates on transistors with TCLK stopped | 0 | 0 | 0 | at most 0 |  | tt, ss, ff (temp 85) | extracted blocks | met on the schematic |
| Self-checking bench failures on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Outputs unknown after reset on the synthesised sequencer | 0 | 0 | 0 | at most 0 |  | tt | gates in Icarus | met |
| Hold slack at slow and fast corners, 5% derate, kept for logic still to be added | 0.306 | 0.306 | 0.306 | at least 0.2 | ns | tt | OpenROAD flow | met |
| Self-checking bench failures of the range decoder: every code, every code pair in every order of its bits up to 2 ns apart, changes inside the filter and single-bit pulses | 0 | 0 | 0 | at most 0 |  | tt | RTL in Icarus | met |
| Routing violations of the range decoder after the stock flow | 0 | 0 | 0 | at most 0 |  | tt | OpenROAD flow | met |
| Setup slack of the range decoder at slow and fast corners, 5% derate | 36.07 | 36.07 | 36.07 | at least 0 | ns | tt | OpenROAD flow | met |
| Hold slack of the range decoder at slow and fast corners, 5% derate | 3.627 | 3.627 | 3.627 | at least 0 | ns | tt | OpenROAD flow | met |
| Smallest rise in gain from one code to the next in the model's 32-code table | 0.5807 | 0.7128 | 0.7128 | at least 0.01 | dB | tt, ss, ff | model | met on the schematic |
| Largest difference between the model's gain and the whole circuit's AC gain at 1 MHz over the 32 codes | 0.1632 | 0.184 | 0.3304 | at most 0.5 | dB | tt, ss, ff | model | met on the schematic |

The transistor benches are short. THD is measured at code 31 on a 6 us transient, of which 6 cycles of the 2 MHz tone are analysed, and the gain of every code only at 1 MHz. THD against level is measured at five codes by the range bench (see Input range), and long spectra come from the model.

### Rejection

The rejection testbench drives an AC signal at 1 MHz onto both inputs at the driver's output, which moves the input common mode, or in series with VDD. The differential output and the output common mode are read at codes 0 and 31, each code from its own operating point. The table gives the worst of each figure, which is the greatest (least negative) transfer. The transfers to the differential output come from mismatch (tt, 10 mismatch samples), because without mismatch the two branches nearly cancel. The supply reaches the output common mode at every corner, because the output common mode is held at VDD/2. These figures come from the whole circuit with all six analog blocks extracted, in the sign-off run build/signoff/freqgain, commit ae1ab1a.

| Figure | Code | Worst (dB) | Where | Over |
|---|---|---|---|---|
| Input common mode to differential output | 0 | -34.98 | tt sample 7 | tt, 10 mismatch samples |
| Input common mode to differential output | 31 | -27.19 | tt sample 6 | tt, 10 mismatch samples |
| Supply to differential output | 0 | -50.32 | tt sample 10 | tt, 10 mismatch samples |
| Supply to differential output | 31 | -49.55 | tt sample 4 | tt, 10 mismatch samples |
| Supply to output common mode | 0 | -4.919 | ss | tt, ss, ff |
| Supply to output common mode | 31 | -4.288 | ff | tt, ss, ff |

## Gain ranges

M1 is built from nine matched units in three gate groups, and each third of the codes turns on more of them, so that the low codes keep M1 far from the edge of saturation. The ranges differ by the count of identical units (9.5 dB), and each code has its own tap on the string, set at its range's own branch and follower current.

| Range | Codes | Gate groups on | Units of M1 | Current floor | VCMI lift |
|---|---|---|---|---|---|
| A | 0 to 10 | G1 | 1 | on | +50 mV |
| B | 11 to 21 | G1, G2 | 3 | on | +50 mV |
| C | 22 to 31 | G1, G2, G3 | 9 | off | none |

The stated gain line is -6.6 dB at code 0 rising 0.855 dB a code. The gains at the ends of the ranges come from the ac bench of the sign-off run build/signoff/freqgain, commit ae1ab1a, as do the steps across the two boundaries and the largest distance of any of the 32 codes from the line. With the supply and common-mode edges (codes 0, 10, 11, 21, 22 and 31 only), the largest distance from the line is 2.84 dB (ss cm_offset=-0.025 vdd=1.71).

| Corner | Code 0 (dB) | Code 10 (dB) | Code 11 (dB) | Code 21 (dB) | Code 22 (dB) | Code 31 (dB) | Step 10 to 11 (dB) | Step 21 to 22 (dB) | Largest distance from the line (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -6.90 | 1.31 | 2.88 | 11.07 | 12.62 | 19.96 | 1.57 | 1.55 | 0.64 |
| ss | -8.93 | 0.60 | 1.24 | 10.56 | 11.42 | 19.63 | 0.63 | 0.86 | 2.33 |
| ff | -4.97 | 1.92 | 4.42 | 11.43 | 13.72 | 20.03 | 2.50 | 2.29 | 1.63 |

The gain spread over 30 fixed-seed mismatch samples at tt, standard deviation, and the rejection of the input common mode (the gain of the code over the gain from input common mode to differential output, worst sample), from the gain_spread bench of the same run:

| Code | Gain sigma (dB) |
|---|---|
| 0 | 0.65 |
| 10 | 0.45 |
| 11 | 0.51 |
| 21 | 0.37 |
| 22 | 0.43 |
| 31 | 0.30 |

| Code | Common-mode rejection, worst sample (dB) |
|---|---|
| 0 | 20.2 |
| 31 | 43.0 |

A code step across a range boundary switches a gate group and moves VC by about 0.2 V. The range_step bench steps the code under a 1 MHz tone with 1 ns between its bits, through the decoder on transistors, and compares the output point by point with the settled tone. The table gives the time until the gain stays within 0.1 dB of its final value, the largest gain error and the largest excursion of the output common mode, from the same run.

| Corner | Step | Within 0.1 dB after (us) | Largest gain error (dB) | Output common-mode excursion (mV) |
|---|---|---|---|---|
| tt | 9 to 12 | 0.37 | 4.2 | 294 |
| tt | 20 to 23 | 0.40 | 3.7 | 370 |
| tt | 23 to 20 | 0.39 | 5.4 | 352 |
| ss | 9 to 12 | 0.37 | 5.6 | 226 |
| ss | 20 to 23 | 0.42 | 4.2 | 261 |
| ss | 23 to 20 | 0.42 | 8.2 | 278 |
| ff | 9 to 12 | 0.26 | 2.2 | 428 |
| ff | 20 to 23 | 0.29 | 2.3 | 551 |
| ff | 23 to 20 | 0.28 | 2.9 | 480 |

## Gain and noise against code

The model (`make model`, tables in `build/model`) computes gain, output pole, thermal and 1/f noise and HD3 for each code from parameters that block simulations fit at each corner. Its maximum gain is compared with the transistor gain at code 31 from its own AC run at the same corner, and the last column gives the ac bench's figure for reference.

| Corner | Model max gain (dB) | Transistor max gain, model's AC run (dB) | Difference (dB) | Max gain, ac bench (dB) |
|---|---|---|---|---|
| tt | 19.98 | 19.96 | 0.022 | 19.96 |
| ss | 19.68 | 19.63 | 0.045 | 19.63 |
| ff | 20.04 | 20.03 | 0.009 | 20.03 |

The gain of each code at 1 MHz, from the model and from the transistors at tt (extracted blocks, run build/signoff/freqgain, commit ae1ab1a):

| Code | VC - VS (mV) | Model tt (dB) | Transistors tt (dB) | Model - transistors (dB) | Model ss (dB) | Model ff (dB) |
|---|---|---|---|---|---|---|
| 0 | 203.9 | -7.07 | -6.90 | -0.18 | -9.03 | -4.97 |
| 1 | 216.7 | -6.20 | -6.08 | -0.13 | -7.98 | -4.29 |
| 2 | 230.8 | -5.32 | -5.25 | -0.07 | -6.93 | -3.60 |
| 3 | 247.5 | -4.39 | -4.37 | -0.02 | -5.82 | -2.85 |
| 4 | 261.5 | -3.68 | -3.70 | +0.02 | -4.99 | -2.27 |
| 5 | 282.5 | -2.72 | -2.78 | +0.06 | -3.88 | -1.48 |
| 6 | 303.7 | -1.87 | -1.96 | +0.09 | -2.91 | -0.77 |
| 7 | 327.1 | -1.03 | -1.14 | +0.11 | -1.96 | -0.06 |
| 8 | 353.4 | -0.20 | -0.33 | +0.12 | -1.03 | 0.65 |
| 9 | 382.9 | 0.62 | 0.49 | +0.13 | -0.12 | 1.36 |
| 10 | 416.1 | 1.44 | 1.31 | +0.13 | 0.78 | 2.07 |
| 11 | 176.3 | 2.89 | 2.88 | +0.01 | 1.37 | 4.49 |
| 12 | 190.6 | 3.77 | 3.73 | +0.05 | 2.41 | 5.21 |
| 13 | 206.3 | 4.64 | 4.56 | +0.08 | 3.41 | 5.92 |
| 14 | 223.3 | 5.47 | 5.36 | +0.11 | 4.37 | 6.62 |
| 15 | 242.6 | 6.31 | 6.18 | +0.13 | 5.33 | 7.33 |
| 16 | 263.9 | 7.13 | 6.98 | +0.14 | 6.25 | 8.03 |
| 17 | 288.6 | 7.96 | 7.81 | +0.15 | 7.17 | 8.74 |
| 18 | 316.2 | 8.77 | 8.63 | +0.14 | 8.07 | 9.45 |
| 19 | 348.6 | 9.60 | 9.46 | +0.14 | 8.98 | 10.17 |
| 20 | 385.5 | 10.42 | 10.30 | +0.13 | 9.87 | 10.89 |
| 21 | 424.8 | 11.19 | 11.07 | +0.12 | 10.70 | 11.56 |
| 22 | 177.0 | 12.81 | 12.62 | +0.18 | 11.75 | 13.81 |
| 23 | 194.0 | 13.56 | 13.38 | +0.18 | 12.61 | 14.46 |
| 24 | 217.1 | 14.44 | 14.27 | +0.17 | 13.61 | 15.23 |
| 25 | 242.8 | 15.27 | 15.12 | +0.15 | 14.54 | 15.96 |
| 26 | 269.8 | 16.01 | 15.89 | +0.12 | 15.36 | 16.61 |
| 27 | 303.5 | 16.80 | 16.71 | +0.10 | 16.23 | 17.30 |
| 28 | 343.1 | 17.59 | 17.52 | +0.07 | 17.08 | 17.98 |
| 29 | 390.6 | 18.37 | 18.33 | +0.04 | 17.94 | 18.66 |
| 30 | 448.6 | 19.17 | 19.15 | +0.02 | 18.80 | 19.35 |
| 31 | 520.3 | 19.98 | 19.96 | +0.02 | 19.68 | 20.04 |

The input-referred noise at 1 MHz, the output pole and HD3 at 0.5 Vppd output and 2 MHz of each code, from the model:

| Code | Noise tt (nV/rtHz) | Thermal tt (nV/rtHz) | 1/f tt (nV/rtHz) | Noise ss (nV/rtHz) | Noise ff (nV/rtHz) | f-3dB tt (MHz) | HD3 tt (dBc) |
|---|---|---|---|---|---|---|---|
| 0 | 81.22 | 69.51 | 42.01 | 96.18 | 74.77 | 22.8 | -50.4 |
| 1 | 73.77 | 63.49 | 37.57 | 85.77 | 69.13 | 22.8 | -58.2 |
| 2 | 66.96 | 57.98 | 33.50 | 76.51 | 63.76 | 22.8 | -49.8 |
| 3 | 60.42 | 52.67 | 29.61 | 67.89 | 58.42 | 22.8 | -41.8 |
| 4 | 55.88 | 48.98 | 26.90 | 62.05 | 54.59 | 22.9 | -39.4 |
| 5 | 50.34 | 44.46 | 23.62 | 55.10 | 49.79 | 22.9 | -38.5 |
| 6 | 45.92 | 40.83 | 21.02 | 49.70 | 45.85 | 22.9 | -39.2 |
| 7 | 41.98 | 37.58 | 18.72 | 44.99 | 42.27 | 23.0 | -40.8 |
| 8 | 38.45 | 34.64 | 16.68 | 40.85 | 38.99 | 23.0 | -42.8 |
| 9 | 35.27 | 31.98 | 14.87 | 37.20 | 35.99 | 23.0 | -45.2 |
| 10 | 32.41 | 29.57 | 13.27 | 33.97 | 33.26 | 23.1 | -47.6 |
| 11 | 34.47 | 29.05 | 18.57 | 38.76 | 33.98 | 23.3 | -50.4 |
| 12 | 31.22 | 26.54 | 16.44 | 34.59 | 31.16 | 23.4 | -48.9 |
| 13 | 28.34 | 24.31 | 14.57 | 30.99 | 28.58 | 23.4 | -49.2 |
| 14 | 25.83 | 22.35 | 12.94 | 27.92 | 26.26 | 23.5 | -50.3 |
| 15 | 23.54 | 20.57 | 11.46 | 25.19 | 24.10 | 23.6 | -52.0 |
| 16 | 21.53 | 18.98 | 10.17 | 22.83 | 22.16 | 23.7 | -54.0 |
| 17 | 19.68 | 17.51 | 9.00 | 20.72 | 20.35 | 23.8 | -56.2 |
| 18 | 18.05 | 16.19 | 7.97 | 18.87 | 18.72 | 23.9 | -58.5 |
| 19 | 16.54 | 14.96 | 7.05 | 17.20 | 17.22 | 24.0 | -60.9 |
| 20 | 15.19 | 13.85 | 6.24 | 15.72 | 15.86 | 24.1 | -63.2 |
| 21 | 14.05 | 12.91 | 5.56 | 14.48 | 14.71 | 24.3 | -65.3 |
| 22 | 12.82 | 11.59 | 5.49 | 13.90 | 12.98 | 24.5 | -58.4 |
| 23 | 11.82 | 10.78 | 4.86 | 12.69 | 12.00 | 24.6 | -60.3 |
| 24 | 10.76 | 9.91 | 4.19 | 11.44 | 10.96 | 24.8 | -62.7 |
| 25 | 9.87 | 9.17 | 3.65 | 10.40 | 10.07 | 25.1 | -65.0 |
| 26 | 9.15 | 8.56 | 3.22 | 9.58 | 9.35 | 25.3 | -67.1 |
| 27 | 8.46 | 7.97 | 2.82 | 8.81 | 8.67 | 25.6 | -69.3 |
| 28 | 7.84 | 7.44 | 2.48 | 8.12 | 8.05 | 25.9 | -71.4 |
| 29 | 7.28 | 6.94 | 2.18 | 7.50 | 7.49 | 26.3 | -73.4 |
| 30 | 6.76 | 6.48 | 1.93 | 6.94 | 6.98 | 26.7 | -75.3 |
| 31 | 6.28 | 6.04 | 1.70 | 6.42 | 6.52 | 27.2 | -77.2 |

At code 31 and tt the model gives 6.28 nV/rtHz against 6.29 nV/rtHz from .noise on the whole circuit, because it covers the branch, its loads and the 50 ohm sources but not the smaller sources in fg_cmfb, the bias and the string. Its HD3 comes from the static transfer of the branch pair and leaves out the output conductance of the loads and followers under the output swing. At code 31 and tt it gives -77.2 dBc, while the thd bench gives a THD of -66.2 dBc on the transistors, so take the model's HD3 as an estimate of the branch alone.

## Input range

The range bench finds the largest differential input for which THD at 2 MHz stays below -40 dBc, at five codes, on the whole circuit with every block extracted (extracted blocks, run build/signoff/freqgain, commit ae1ab1a). The input is the differential voltage of the driving stage ahead of its two 50 ohm resistors, as in the THD bench. The bench steps a 2 MHz tone through levels 3 dB apart from 0.05 to 1.6 Vppd, each held for half a cycle to settle and one cycle that is measured. It then runs three levels inside the first step that reaches the limit and interpolates THD in dB between the two levels either side, so the figures rest on levels 0.75 dB apart. The gain column is that of the ac bench.

| Code | Gain tt (dB) | Input tt (Vppd) | Input ss (Vppd) | Input ff (Vppd) | Output at that input, tt (Vppd) |
|---|---|---|---|---|---|
| 0 | -6.9 | 1.30 | 0.581 | 1.03 | 0.580 |
| 10 | 1.3 | 0.679 | 0.568 | 0.895 | 0.765 |
| 11 | 2.9 | 0.524 | 0.565 | 0.648 | 0.709 |
| 21 | 11.1 | 0.483 | 0.459 | 0.438 | 1.68 |
| 31 | 20.0 | 0.177 | 0.198 | 0.134 | 1.71 |

At the low codes the limit is set at the input. M1 sits close to the edge of saturation there, and the follower moves its drain towards that edge with the input. At the high codes the output swing sets it instead, which is why the input range falls again above the middle codes.

The model (`make model`, tables in `build/model`) finds its own largest input from the HD3 of the branch pair alone. It leaves out the loads and the output conductance under swing, so it can agree with the transistors only where the limit is set at the input. The table gives the transistor figure and the model's at each corner.

| Code | Transistors tt (Vppd) | Model tt (Vppd) | Transistors ss (Vppd) | Model ss (Vppd) | Transistors ff (Vppd) | Model ff (Vppd) |
|---|---|---|---|---|---|---|
| 0 | 1.30 | 1.27 | 0.581 | 0.441 | 1.03 | 1.63 |
| 10 | 0.679 | 0.632 | 0.568 | 0.515 | 0.895 | 0.904 |
| 11 | 0.524 | 0.777 | 0.565 | 0.730 | 0.648 | 1.16 |
| 21 | 0.483 | 0.560 | 0.459 | 0.460 | 0.438 | 0.788 |
| 31 | 0.177 | 0.418 | 0.198 | 0.353 | 0.134 | 0.562 |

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

Gain at 1 MHz against code at tt, ss and ff, from the ac bench (extracted blocks, run build/signoff/freqgain, commit ae1ab1a).

![Frequency response](plots/response_tt.png)

Differential gain from 100 kHz to 1 GHz at codes 0, 16 and 31, tt (extracted blocks, run build/signoff/freqgain, commit ae1ab1a).

![Input-referred noise](plots/noise_tt.png)

Input-referred noise density at code 31, tt, from .noise (extracted blocks, run build/signoff/freqgain, commit ae1ab1a), with the model's curve (build/model/tt).

![Output spectrum](plots/thd_spectrum_tt.png)

Output spectrum of the THD transient at code 31 and 0.5 Vppd, tt (extracted blocks, run build/signoff/freqgain, commit ae1ab1a).

![THD against input](plots/thd_vs_input_tt.png)

THD at 2 MHz against the differential input at codes 0, 11, 21 and 31, tt, from the levels that the range bench leaves in its run folder (range.csv, extracted blocks, run build/signoff/freqgain, commit ae1ab1a). Circles mark the largest input for -40 dBc.

![Wake-up](plots/wake_tt.png)

Differential output around the power-down release at codes 0, 16 and 31, tt (extracted blocks, run build/signoff/freqgain, commit ae1ab1a).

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
| `build/signoff/freqgain` | ae1ab1a | results table, plots and transistor gain per code |
| `build/model` | model bench at tt, run folder build/signoff/freqgain/spec/model/tt | model tables and the model's noise curve |

This datasheet is written by `make datasheet`.
