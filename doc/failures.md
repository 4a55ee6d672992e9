# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that was taken. Figures are from schematic runs with `signoff sim` at the corner named.

## Core and common-mode loop

**Gain short of 20 dB at the planned sizes.** With M2 at W = 80 µm and RL = 6.4 kΩ the core gave 17.9 dB at VC = 1.2 V (tt). The follower gain Af was 0.65 and RL set the rest. Fix: M2 at W = 120 µm (Af near 0.67 at lower current density) and RL = 8 kΩ, which gives 19.8 dB with a 20 MHz output pole.

**Load replica out of headroom.** With pfet_01v8 loads at L = 2 µm, VCP sat near 0.3 V at tt, so the replica follower M2R, whose drain is VCP, left saturation and the replica under-supplied the loads. The output common mode fell 0.1 to 0.2 V. Fix: pfet_01v8_lvt loads and replica diode, which put VCP near 0.8 V.

**Replica ratio 7 to 10 % low.** The narrow M1R (0.8 µm) conducts less per width than the 4 µm fingers of M1. Fix: the replica diode is 5.5 µm instead of 6 µm, so the loads mirror 10.9 times the replica.

**Residual common-mode error of the proportional loop.** fg_cmfb only trims VCP proportionally, and the output common mode sits up to 0.1 V below VDD/2 at ss and 0.13 V above it at ff. An integrating second amplifier that trimmed VCP through a small PMOS against a fixed sink brought the error under 5 mV at all three corners (core and fg_cmfb alone). Not fixed: with it in place the whole circuit had no operating point at several codes, not even through ngspice's transient fallback, so it was taken out. The error stays listed in signoff/pending.

**More trim gain made ff worse.** To cut the common-mode error, the trim pair was given 2.4 times the transconductance (15 kOhm, later 30 kOhm with 6 uA tails) and 50 pF at VMID to keep the crossover. The core with ideal bias improved at ss and ff, but in the whole circuit the output common mode at ff rose to 213 mV and the gain at code 31 fell to 17.5 dB (15.3 dB in the `func` bench). The cause was not found in the time, so fg_cmfb went back to 72 kOhm, 3 uA tails and 20 pF.

**False operating point with the outputs near VSS.** At ss, codes 1, 3 and 5 converged to a state with VMID near 40 mV. There the tails of the fg_cmfb pair starve, so the trim cannot pull VCP down and the replica follower sits reversed. Fix: a common-mode start-up in fg_cmfb, a detector on VMID that pulls VCP down while VMID is under about 0.45 V and draws 0.2 uA otherwise.

**MIM capacitors over the 30 µm side limit.** The 20 pF common-mode capacitor was drawn as 50 µm MIM squares. Fix: eight nfet_01v8 gate capacitors of 30 µm by 10 µm, and 27 µm MIM squares for the integrator.

**Deep n-well junction model.** With the p-well junctions of the followers and replicas modelled by sky130_fd_pr__model__parasitic__diode_pw2dn, the gain at code 0 rose by 4 dB at ss and ff and the low-code steps shrank to 0.5 dB. A lone diode at the same bias drew no current, so the cause is not understood. The junctions stay modelled with sky130_fd_pr__diode_pw2nd_05v5, with which every figure in this project was taken. It is to be settled when the core is drawn and extracted.

## Bias

**Zero-current state was a valid operating point.** The start-up of fg_bias only kicked the core through a capacitor during a supply ramp or at power-down release. In a DC operating point the kick node floated and the whole circuit failed to converge at code 0. Fix: a weak always-on pull-up (two pfet_01v8 of L = 20 µm in series, 0.2 µA) keeps the kick node high whenever the core is off.

**False drift in the start-up bench.** Trapezoidal integration left a slow drift on the ammeter currents, so the start-up time read 6.6 µs while every node was flat. Fix: Gear integration with a 5 ns maximum step.

## Gain-control DAC and VC buffer

**String bottom below ground.** With a single sink at the end of the string, the bottom node fell to 35 mV at VS = 0.6 V and below ground at VS = 0.45 V. Fix: four group sinks, only the one below the selected group on, which keep the bottom above 0.44 V.

**VC followed the bias ramp at wake.** With the hold switch closing at power-down release, VC lost 140 mV by charge sharing with the floating string and then tracked the bias ramp. Fix: a release timer closes the hold switch about 0.75 µs after release, when the string already carries its current.

**Step on VC at power-down entry.** The hold switch opened after the buffer and the sink had already moved the string, a 20 mV step. Fix: a series switch driven directly from PD.

**Charge injection onto VC.** The L = 1 µm hold switch injected 2.9 mV at ff. Fix: a minimum-size switch next to VC (0.8 mV).

**Code-dependent offset of the VC buffer.** nfet_01v8 loads left the input pair with 0.12 V at ff and VS = 0.45 V, so the offset moved from +1.9 to -3.5 mV across codes. Fix: nfet_01v8_lvt loads and driver at L = 2 µm (±0.7 mV).

## Test multiplexer

**Copy error with the input pair at L = 0.5 µm.** The error grew 45 mV per volt of input because the two halves sat at different drain voltages. Fix: L = 2 µm for the NMOS pair.

**Kickback from the 50 pF bus.** Connecting the bus at VDD moved the selected node by 1.1 mV. Fix: a 10 pF capacitor on the buffer output ahead of the isolation resistor and a small PMOS input pair.

**Slow bus settling.** A 50 kΩ isolation resistor took 19.1 µs to settle at ss. Fix: 35 kΩ and 20 µA tails.

## Sequencer and benches

**First planted circuit fault did not fail at every corner.** Standard-threshold followers in place of the lvt ones gave 11.9 nV/rtHz at tt, just inside the noise row. Fix: the planted fault is now a decimal slip in the load length (RL about 1 kOhm), which takes the `func` gain to 3.4 dB at tt.

**TCLK counted twice through the input bridge.** With separate in_low and in_high an edge passed through an unknown level, and Icarus counted both 0 to x and x to 1 as a posedge (26 wait cycles at ss). Fix: a single bridge threshold at VDD/2.

**Operating point lost at low codes.** The whole circuit converged at code 31 but not at code 0 after the bias fix, and an AC loop that altered the code sources carried one code's trouble into the next. Fix: node hints (`.nodeset`) for VS, VCMI, VMID, VCP, the outputs and the follower sources inside the bench's channel subcircuit, and a fresh operating point for each code (`alterparam` and `reset`).

**Wake bench without an operating point.** Three whole circuits at codes 0, 16 and 31 in one deck had no operating point at tt, and a start from zero with a supply ramp stopped on a tiny time step. Fix: the bench starts in power-down, where every loop is off and the point is simple, powers up at 1 us and powers down again from 4 us to 14 us.

**Spikes on the test-mode output.** With a 5 ns step the output showed spikes of 5 mV on a 4 mV tone at code 0, so two steps read lower than the one before. Gear integration stopped on a tiny time step at a bridge edge instead. Fix: a 20 mV input, 1 ns edges on the output bridges, and a sine fit that drops outliers and fits again.

**Load replica conducting in power-down.** With VC held and the input common mode still up, the replica branch drew about 25 uA in power-down (review case C2). Fix: fg_core takes PD and opens the replica with a series switch. The `pd` bench holds the input common mode of a second circuit at 0.6 V to show it (0.04 uA at ff, 85 C).

**Shared stability deck lost its operating point.** The two stability benches were merged into one include with both loop breaks as 0 V sources. At ss one code then had no operating point, although the circuit was unchanged, because the extra sources change Newton's path through a fragile DC solution. Not fixed: the two decks stay separate, each with only its own break, as they were when they passed at every corner.

**ngspice control-language traps.** `shift` is a command name, so `let shift = ...` silently did nothing. Vectors made with `let` belong to the plot of the last analysis, so loop results are kept in the `const` plot. A `>` in a `let` line is an output redirect (use `gt`), and `v(a, b)` with a space breaks a `meas` line.
