# freqgain

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. Its gain is set by NMOS devices in the triode region, each under a source follower, as in "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II. A 5-bit code sets the gain from about -5 dB to about 19.5 dB in 0.8 dB steps. The amplifier powers down between transmit bursts and is back at its gain within a microsecond of release, and a production tester can step it through every code in a test mode.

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

## Results

RESULTS_TABLE

## Setting up and running

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on this machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

On a fresh machine, this runs the AC, noise, THD and wake-up benches on the whole circuit at one corner:

    python3 -m pip install -r requirements.txt && make sim CORNER=ss TEMP=0

This passes the tests:

    make test

CI runs `.ci/run`, which installs what it uses, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Make targets

| Target | What it does |
|---|---|
| `make sim CORNER=ss TEMP=0` | AC over 32 codes, .noise, THD and wake-up on the whole circuit, through `signoff sim` (tt and the corner's temperature by default) |
| `make test` | pytest tests of the measurement code |
| `make logic` | Icarus self-checking bench and reset test of the sequencer |
| `make gmid` | gm/ID tables for the devices used, at tt, ss and ff, in build/gmid |
| `make signoff` | `signoff run` on every configuration, as CI runs it |
| `make datasheet` | plots from the last runs into doc/plots |
| `make layout`, `make model`, `make testmode` | not built yet; they stop with an error that names the entry in `signoff/pending` |

## Interface

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, 0 to 85 C |
| INP, INN | analog in | 50 ohm source each, common mode VCMI |
| OUTP, OUTN | analog out | 1 pF each, common mode VDD/2 |
| VCMI | analog out | input common-mode reference for the driving stage, valid while PD is low |
| GAIN[4:0], PD | digital in | gain code, power-down (high) |
| TEST_EN, TCLK, RST_N, TSEL[1:0] | digital in | test mode, TCLK at 20 MHz |
| STROBE | digital out | one pulse a test step |
| ATB | analog inout | test bus, up to 50 pF |

The driving stage must hold its output common mode at VCMI and follow it with a time constant of 20 ns or less, and VCMI may carry at most 2 pF. Every whole-circuit bench models the driver that way.

## Documents

- doc/design.md: how the circuit works and why it is sized as it is
- doc/design_review.rst: the review of the plan and the bench that covers each finding
- doc/failures.md: design failures met while building, with cause and fix
- signoff/pending: every figure not met yet and every part not built yet
