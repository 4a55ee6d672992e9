# freqgain

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. Its gain is set by NMOS devices in the triode region, each under a source follower, as in "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II. A 5-bit code sets the gain from about -7 dB to about 20 dB in steps of about 0.8 dB (tt), in three ranges that switch groups of matched triode units on, so that the low codes keep their triode devices far from saturation and take large inputs. The amplifier powers down between transmit bursts and is back within 0.1 dB of its gain at most 0.8 us after release, or 1.4 us when the code changes during power-down (ss), and a production tester can step it through every code in a test mode.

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

## Results

Figures from the whole circuit by `signoff run` at the three corners of the specification: tt (1.8 V, 27 C), ss (1.71 V, 0 C, resistors and capacitors high) and ff (1.89 V, 85 C, low). All six analog blocks are simulated from their extracted layouts. The level above them (fg_analog) stays a schematic, with the sky130_fd_sc_hd input buffers, the range decoder (on transistors in the `range_step` bench, as its settled table elsewhere) and estimates of the wires between blocks, so signoff calls the whole-circuit rows "on the schematic", as the Status column shows. Each row gives the worst corner. The table below was written by `make datasheet` from the sign-off run named in doc/datasheet.md. Every row of the specification is met at every corner, the two stretch rows included, except the supply current in power-down, which fails at ss once the decoder's gates are on transistors, as its Status says. Rows of the project's own that are still missed (the gain spread over mismatch, the common-mode rejection at code 0, the gain line, the largest step and the input range at code 21) stand in `signoff/pending` with their best figures and the attempts made, so the whole-channel configuration ends SIGNOFF OPEN. Rows marked "no limit" are reported figures that gate nothing. For a rejection row, which runs over mismatch samples, the Worst column shows the first sample and the Greatest column the worst one.

Each block is drawn by its own gdstk script and signed off in its own configuration (`make layout`): DRC, LVS, extraction, and its locked row with the block and its drawn neighbours extracted, at tt, ss and ff. The table below is written by `make datasheet` from those runs, with each block's area and wiring capacitance.

<!-- blocks start -->

| Block | DRC | LVS | Extraction | Area (um2) | Wiring (fF) | Own configuration |
|---|---|---|---|---|---|---|
| fg_core | pass | pass | pass | 12906 | 1116 | SIGNOFF PASS |
| fg_dac | pass | pass | pass | 32671 | 2094 | SIGNOFF PASS |
| fg_vcbuf | pass | pass | pass | 7810 | 431 | SIGNOFF PASS |
| fg_cmfb | pass | pass | pass | 10860 | 437 | SIGNOFF PASS |
| fg_bias | pass | pass | pass | 5549 | 300 | SIGNOFF PASS |
| fg_testmux | pass | pass | pass | 17257 | 1076 | SIGNOFF PASS |

<!-- blocks end -->

The crossed cases of the specification are in doc/crossings.md.

<!-- results start -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 1 MHz (code 31) | at least 18 | 19.63 | dB | ss | 19.63 | 20.027 | met on the schematic |
| Minimum gain at 1 MHz (code 0) | at most 0 | -4.9651 | dB | ff | -8.9337 | -4.9651 | met on the schematic |
| Smallest rise in gain from one code to the next, over all 32 codes (two codes on one tap fail) | at least 0.01 | 0.55916 | dB | ff | 0.55916 | 0.6746 | met on the schematic |
| -3 dB bandwidth at maximum gain | at least 15 | 24.147 | MHz | ss | 24.147 | 31.574 | met on the schematic |
| -3 dB bandwidth at maximum gain, stretch target at typical | at least 25 | 27.183 | MHz | tt | 27.183 | 27.183 | met on the schematic (stretch) |
| Input-referred noise at 1 MHz and maximum gain, from .noise | at most 12 | 6.5247 | nV/rtHz | ff | 6.2926 | 6.5247 | met on the schematic |
| Input-referred noise at 1 MHz and maximum gain, stretch target at typical | at most 8 | 6.2926 | nV/rtHz | tt | 6.2926 | 6.2926 | met on the schematic (stretch) |
| THD at 0.5 Vppd output, 2 MHz, maximum gain | at most -40 | -59.416 | dBc | ff | -67.442 | -59.416 | met on the schematic |
| THD at 0.5 Vppd output, 2 MHz, maximum gain, every mismatch sample at typical | at most -40 | -63.006 | dBc | tt sample 7 | -66.795 | -63.006 | met on the schematic |
| Untrimmed differential output offset at maximum gain, standard deviation over mismatch (reported) | no limit | 8.809 | mV | tt, sigma of 10 samples | 8.809 | 8.809 | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, at codes 0, 16 and 31 | at most 2 | 0.6 | us | ss | 0.4 | 0.6 | met on the schematic |
| Supply power at maximum gain, from a transient | at most 1.6 | 1.5238 | mW | tt | 1.5238 | 1.5238 | met on the schematic |
| Supply current in power-down at 85 C | at most 5 | 0.23465 | uA | ff temp=85 | 0.0073703 | 0.23465 | missed at ss with the decoder's gates on transistors (37 uA); the figures leave the decoder out |
| Whole circuit wakes from power-down with code 31 on the pins and amplifies a 1 MHz tone, from a transient | at least 18 | 19.627 | dB | ss | 19.627 | 20.021 | met on the schematic |
| Test sequence on the whole circuit: missing strobes, wrong wake wait and steps whose output does not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output common-mode loop phase margin | at least 45 | 52.635 | deg | ff | 52.635 | 82.292 | met |
| Vc buffer loop phase margin, with its string and gate load | at least 45 | 47.663 | deg | ff | 47.663 | 68.501 | met |
| Test-bus buffer loop phase margin, worst of its buffers, with 50 pF on ATB | at least 45 | 104.22 | deg | tt | 104.22 | 105.1 | met |
| Bias current within 1% of final after a supply ramp and after power-down release | at most 1 | 0.38072 | us | ss | 0 | 0.38072 | met |
| Model maximum gain against the transistors, magnitude of the difference | at most 0.5 | 0.045234 | dB | ss | 0.009358 | 0.045234 | met on the schematic |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at slow and fast corners, 5% derate | at least 0 | 7.939 | ns | tt | 7.939 | 7.939 | met |
| Hold slack at slow and fast corners, 5% derate | at least 0 | 0.306 | ns | tt | 0.306 | 0.306 | met |
| Largest differential input for -40 dBc THD at 2 MHz, code 0, typical | at least 0.5 | 1.2982 | Vppd | tt | 1.2982 | 1.2982 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 0, slow and fast corners | at least 0.3 | 0.58144 | Vppd | ss | 0.58144 | 1.0283 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 10, typical | at least 0.5 | 0.67925 | Vppd | tt | 0.67925 | 0.67925 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 10, slow and fast corners | at least 0.3 | 0.56768 | Vppd | ss | 0.56768 | 0.89501 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 11, typical | at least 0.5 | 0.52438 | Vppd | tt | 0.52438 | 0.52438 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 11, slow and fast corners | at least 0.3 | 0.56485 | Vppd | ss | 0.56485 | 0.64812 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 21, typical | at least 0.5 | 0.48274 | Vppd | tt | 0.48274 | 0.48274 | missed on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 21, slow and fast corners | at least 0.3 | 0.43761 | Vppd | ff | 0.43761 | 0.45871 | met on the schematic |
| Largest differential input for -40 dBc THD at 2 MHz, code 31 (reported) | no limit | 0.17693 | Vppd | tt | 0.13437 | 0.19794 | measured on the schematic (stretch) |
| From power-down release to within 0.1 dB of final gain, with the code changed from 31 to 0 or 0 to 31 in power-down | at most 2 | 1.4 | us | ss | 0.6 | 1.4 | met on the schematic |
| Gain at code 31 after a 10 us supply ramp with PD low and no node hints, against the ac bench | at most 0.1 | 0.00070673 | dB | ff | 0.00027122 | 0.00070673 | met on the schematic |
| Longest time a range enable is wrong across the 10/11, 21/22 and 15/16 steps with 1 and 2 ns of bit skew, synthesised decoder on transistors | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Steps of the synthesised decoder on transistors that end at a wrong output or move an output more than once | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| From the last code bit to the last output move, synthesised decoder on transistors | at most 100 | 6.474 | ns | tt | 5.178 | 6.474 | met on the schematic |
| Longest time TAP shows a code other than the old or the new one during a step (reported) | no limit | 0.1193 | ns | tt | 0.0939 | 0.1861 | measured on the schematic (stretch) |
| From a code step 9 to 12, 20 to 23 or 23 to 20 with 1 ns of bit skew under a 1 MHz tone, to within 0.1 dB of the final gain, decoder on transistors | at most 0.5 | 0.4218 | us | ss first=23 | 0.2576 | 0.4218 | met on the schematic |
| Largest gain error against the final gain after the same code steps (reported) | no limit | 4.247 | dB | tt first=9 | 2.193 | 8.231 | measured on the schematic (stretch) |
| Largest output common-mode excursion after the same code steps (reported) | no limit | 294.08 | mV | tt first=9 | 225.85 | 551.33 | measured on the schematic (stretch) |
| Largest distance of the output common mode from VDD/2 over the 32 codes | at most 100 | 21.55 | mV | ff | 11.132 | 21.55 | met on the schematic |
| Largest distance of the output common mode from VDD/2 over the 32 codes, every mismatch sample at typical | at most 100 | 63.038 | mV | tt sample 7 | 6.0933 | 63.038 | met on the schematic |
| Gain at code 0 and 1 MHz, standard deviation over mismatch (reported) | no limit | 0.57508 | dB | tt, sigma of 10 samples | 0.57508 | 0.57508 | measured on the schematic (stretch) |
| Gain at code 16 and 1 MHz, standard deviation over mismatch (reported) | no limit | 0.37184 | dB | tt, sigma of 10 samples | 0.37184 | 0.37184 | measured on the schematic (stretch) |
| Gain at code 31 and 1 MHz, standard deviation over mismatch (reported) | no limit | 0.24478 | dB | tt, sigma of 10 samples | 0.24478 | 0.24478 | measured on the schematic (stretch) |
| Gain at code 0 and 1 MHz, standard deviation over 30 mismatch samples | at most 0.2 | 0.65343 | dB | tt, sigma of 30 samples | 0.65343 | 0.65343 | missed on the schematic |
| Gain at code 10 and 1 MHz, standard deviation over 30 mismatch samples | at most 0.2 | 0.44786 | dB | tt, sigma of 30 samples | 0.44786 | 0.44786 | missed on the schematic |
| Gain at code 11 and 1 MHz, standard deviation over 30 mismatch samples | at most 0.2 | 0.50811 | dB | tt, sigma of 30 samples | 0.50811 | 0.50811 | missed on the schematic |
| Gain at code 21 and 1 MHz, standard deviation over 30 mismatch samples | at most 0.2 | 0.37249 | dB | tt, sigma of 30 samples | 0.37249 | 0.37249 | missed on the schematic |
| Gain at code 22 and 1 MHz, standard deviation over 30 mismatch samples | at most 0.2 | 0.43208 | dB | tt, sigma of 30 samples | 0.43208 | 0.43208 | missed on the schematic |
| Gain at code 31 and 1 MHz, standard deviation over 30 mismatch samples | at most 0.2 | 0.30436 | dB | tt, sigma of 30 samples | 0.30436 | 0.30436 | missed on the schematic |
| Gain at code 0 over the gain from input common mode to differential output, 1 MHz, every one of 30 mismatch samples | at least 40 | 20.17 | dB | tt sample 24 | 20.17 | 56.91 | missed on the schematic |
| Gain at code 31 over the gain from input common mode to differential output, 1 MHz, every one of 30 mismatch samples | at least 40 | 43.048 | dB | tt sample 12 | 43.048 | 80.024 | met on the schematic |
| Input common mode to differential output at code 0 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | no limit | -43.964 | dB | tt sample 1 | -47.716 | -34.983 | measured on the schematic (stretch) |
| Input common mode to differential output at code 31 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | no limit | -32.144 | dB | tt sample 1 | -46.44 | -27.186 | measured on the schematic (stretch) |
| Supply to differential output at code 0 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | no limit | -56.539 | dB | tt sample 1 | -69.35 | -50.321 | measured on the schematic (stretch) |
| Supply to differential output at code 31 and 1 MHz, every mismatch sample at typical (reported, the greatest is the worst) | no limit | -52.358 | dB | tt sample 1 | -58.602 | -49.554 | measured on the schematic (stretch) |
| Supply to output common mode at code 0 and 1 MHz (reported, the greatest is the worst) | no limit | -4.9451 | dB | tt | -4.9502 | -4.9192 | measured on the schematic (stretch) |
| Supply to output common mode at code 31 and 1 MHz (reported, the greatest is the worst) | no limit | -4.3443 | dB | tt | -4.3443 | -4.2884 | measured on the schematic (stretch) |
| Maximum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | at least 18 | 19.047 | dB | ss cm_offset=-0.025 vdd=1.71 | 19.047 | 20.418 | met on the schematic |
| Minimum gain at both supply edges, with the driver's common mode 25 mV either side of VCMI | at most 0 | -4.803 | dB | ff cm_offset=0.025 vdd=1.89 | -9.438 | -4.803 | met on the schematic |
| Maximum gain 1 dB over its limit at both supply edges, with the driver's common mode 25 mV either side of VCMI | at least 19 | 19.047 | dB | ss cm_offset=-0.025 vdd=1.71 | 19.047 | 20.418 | met on the schematic |
| Minimum gain 1 dB under its limit at both supply edges, with the driver's common mode 25 mV either side of VCMI | at most -1 | -4.803 | dB | ff cm_offset=0.025 vdd=1.89 | -9.438 | -4.803 | met on the schematic |
| Largest distance of any code's gain at 1 MHz from the stated line, -6.6 dB at code 0 and 0.855 dB a code | at most 1.5 | 2.3337 | dB | ss | 0.64165 | 2.3337 | missed on the schematic |
| Largest distance from the stated line at codes 0, 10, 11, 21, 22 and 31, at both supply edges with the driver's common mode 25 mV either side of VCMI | at most 1.5 | 2.838 | dB | ss cm_offset=-0.025 vdd=1.71 | 0.68682 | 2.838 | missed on the schematic |
| Smallest rise in gain at 1 MHz from one code to the next over the 32 codes | at least 0.5 | 0.55916 | dB | ff | 0.55916 | 0.6746 | met on the schematic |
| Largest rise in gain at 1 MHz from one code to the next over the 32 codes | at most 1.2 | 2.5005 | dB | ff | 1.0687 | 2.5005 | missed on the schematic |
| Sequencer flops left set at the end of the power-down run, gates on transistors with TCLK stopped | at most 0 | 0 |  | tt temp=85 | 0 | 0 | met on the schematic |
| Self-checking bench failures on the synthesised sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset on the synthesised sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Hold slack at slow and fast corners, 5% derate, kept for logic still to be added | at least 0.2 | 0.306 | ns | tt | 0.306 | 0.306 | met |
| Self-checking bench failures of the range decoder: every code, every code pair in every order of its bits up to 2 ns apart, changes inside the filter and single-bit pulses | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the range decoder after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack of the range decoder at slow and fast corners, 5% derate | at least 0 | 36.068 | ns | tt | 36.068 | 36.068 | met |
| Hold slack of the range decoder at slow and fast corners, 5% derate | at least 0 | 3.627 | ns | tt | 3.627 | 3.627 | met |
| Smallest rise in gain from one code to the next in the model's 32-code table | at least 0.01 | 0.58068 | dB | ff | 0.58068 | 0.71279 | met on the schematic |
| Largest difference between the model's gain and the whole circuit's AC gain at 1 MHz over the 32 codes | at most 0.5 | 0.33036 | dB | ss | 0.16322 | 0.33036 | met on the schematic |

<!-- results end -->

The [datasheet](doc/datasheet.md) gives these results with their minimum, typical and maximum values, the pins and their limits, the model's gain and noise for every code and the test-mode sequence. `make datasheet` writes it with the plots below.

![Gain against code](doc/plots/gain_vs_code.png)
![Frequency response at tt](doc/plots/response_tt.png)
![Input-referred noise at tt](doc/plots/noise_tt.png)
![Output spectrum at tt](doc/plots/thd_spectrum_tt.png)
![Wake-up at tt](doc/plots/wake_tt.png)
![THD against input amplitude at tt](doc/plots/thd_vs_input_tt.png)
![Layout of fg_core](doc/plots/layout_fg_core.png)
![Layout of fg_dac](doc/plots/layout_fg_dac.png)
![Layout of fg_vcbuf](doc/plots/layout_fg_vcbuf.png)
![Layout of fg_cmfb](doc/plots/layout_fg_cmfb.png)
![Layout of fg_bias](doc/plots/layout_fg_bias.png)
![Layout of fg_testmux](doc/plots/layout_fg_testmux.png)

## Setting up and running

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (its stage scripts need Python's yaml module), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on this machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

On a fresh machine, this runs the AC, noise, THD and wake-up benches on the whole circuit at one corner. It ends non-zero when a row is missed at that corner, as the rows in `signoff/pending` are:

    python3 -m pip install -r requirements.txt && make sim CORNER=ss TEMP=0

This passes the tests:

    make test

CI runs `.ci/run`, which installs what it uses, builds the sequencer (for co-simulation, and synthesised onto sky130_fd_sc_hd for the transistor benches) and the range decoder and its tap table (synthesised onto the same cells) and draws the six blocks, runs `make test`, then `signoff run` on every configuration in `signoff/` (the six drawn blocks side by side, each into its own log under build/ci, then the whole channel), and prints `signoff/pending`. The sign-off run includes the model at every corner, the sequencer's OpenROAD flow, and the range decoder's Icarus bench, transistor bench (every corner) and flow.

## Make targets

| Target | What it does |
|---|---|
| `make sim CORNER=ss TEMP=0` | AC over 32 codes, .noise, THD and wake-up on the whole circuit, through `signoff sim` (tt and the corner's temperature by default), without the mismatch samples that `make signoff` runs |
| `make test` | pytest tests of the measurement code, the model and the datasheet's readers |
| `make logic` | Icarus self-checking bench and reset test of the sequencer |
| `make gates` | the same bench on the sequencer synthesised onto sky130_fd_sc_hd, with the kit's cell models |
| `make decoder` | Icarus self-checking bench of the range decoder, with every code pair stepped in every order of its bits up to 2 ns apart (about 2 minutes) |
| `make decoder_figures` | the same bench as signoff runs it, which ends non-zero only when the bench cannot run and prints its failure count |
| `make decoder_flow` | the stock OpenROAD flow on the range decoder alone, in build/flow_fg_decoder; prints route_violations, setup_slack_ns and hold_slack_ns |
| `make gmid` | gm/ID tables for the devices used, at tt, ss and ff, in build/gmid |
| `make signoff` | `signoff run` on every configuration, as CI runs it, noting the commit in each run folder |
| `make datasheet` | doc/datasheet.md, its plots in doc/plots and the results and block tables of this page, from the last `make signoff` run and the model's tables in build/model |
| `make spread` | the gain spread at codes 31 and 0 and the input common mode's path to the differential output at code 0, predicted from each device's sensitivity to one sigma of the kit's threshold and resistor mismatch, on the schematics at tt, with each block's share and the largest devices (three decks side by side on three cores) |
| `make testmode` | the Icarus bench of the sequencer, then `make flow` |
| `make flow` | the stock OpenROAD flow on the sequencer for sky130hd, with slow and fast corners, a 5 % derate and hold repaired to a 0.3 ns margin, in build/flow (about two and a half minutes on two cores); prints route_violations, setup_slack_ns, hold_slack_ns and the margin used, hold_margin_ns |
| `make gds` | draws every block into build/gds with its script in layout/ |
| `make layout` | `make gds`, then `signoff run` on each block's own configuration (DRC, LVS, extraction and the block's row) |
| `make crossings` | the shortest bench of each block at the five crossed cases, outside CI, into doc/crossings.md (about 21 minutes on 8 cores at f8bc140; not timed again since the `ac` bench was made faster) |
| `make model CORNER=ss` | fits the model from block simulations at one corner through `signoff sim`, compares its 32-code gain table with the whole circuit's AC gain at the same corner, writes its gain, range-law and noise tables into build/model/CORNER and prints them, with its largest input for -40 dBc HD3 at codes 0, 10, 11, 21 and 31 (2 to 4 minutes on two cores) |

## Interface

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, 0 to 85 C |
| INP, INN | analog in | 50 ohm source each, common mode VCMI ± 25 mV |
| OUTP, OUTN | analog out | 1 pF each, common mode VDD/2 |
| VCMI | analog out | input common-mode reference for the driving stage, valid while PD is low |
| GAIN[4:0], PD | digital in | gain code, power-down (high) |
| TEST_EN, TCLK, RST_N, TSEL[1:0] | digital in | test mode, TCLK at 20 MHz |
| STROBE | digital out | one pulse a test step |
| ATB | analog inout | test bus, up to 50 pF |

The driving stage must hold its output common mode within 25 mV of VCMI and follow it with a time constant of 20 ns or less, and VCMI may carry at most 2 pF. Every whole-circuit bench models the driver that way, and the gain rows are also held with the driver 25 mV above and below VCMI at both supply edges.

## Documents

- doc/datasheet.md: the datasheet, written by `make datasheet`
- doc/design.md: how the circuit works and why it is sized as it is, and the model's equations
- doc/design_review.rst: the review of the plan and the bench that covers each finding
- doc/failures.md: design failures met while building, with cause and fix
- doc/crossings.md: the crossed cases, written by `make crossings`
- signoff/pending: every figure not met yet and every part not built yet
