# Design failures

Each entry is a failure met while the circuit was built, with its cause and the fix that was taken. Figures are from `signoff sim` runs at the corner named, on schematics until the core was drawn, on the extracted core after that, and on all six extracted blocks once they were drawn, where the entry says so.

## Core and common-mode loop

**Gain short of 20 dB at the planned sizes.** With M2 at W = 80 µm and RL = 6.4 kΩ the core gave 17.9 dB at VC = 1.2 V (tt). The follower gain Af was 0.65 and RL set the rest. Fix: M2 at W = 120 µm (Af near 0.67 at lower current density) and RL = 8 kΩ, which gives 19.8 dB with a 20 MHz output pole.

**Load replica out of headroom.** With pfet_01v8 loads at L = 2 µm, VCP sat near 0.3 V at tt, so the replica follower M2R, whose drain is VCP, left saturation and the replica under-supplied the loads. The output common mode fell 0.1 to 0.2 V. Fix: pfet_01v8_lvt loads and replica diode, which put VCP near 0.8 V.

**Replica ratio 7 to 10 % low.** The narrow M1R (0.8 µm) conducts less per width than the 4 µm fingers of M1. Fix: the replica diode is 5.5 µm instead of 6 µm, so the loads mirror 10.9 times the replica.

**Residual common-mode error of the proportional loop.** fg_cmfb only trims VCP proportionally, and the output common mode sat up to 0.1 V below VDD/2 at ss and 0.13 V above it at ff. An integrating second amplifier that trimmed VCP through a small PMOS against a fixed sink brought the error under 5 mV at all three corners (core and fg_cmfb alone), but with it in place the whole circuit had no operating point at several codes, so it was taken out. The causes of the error were found later and fixed at the replica and in fg_cmfb (the three entries below), which leaves 41 mV at worst, so the integrating trim was not tried again.

**More trim gain made ff worse.** To cut the common-mode error, the trim pair was given 2.4 times the transconductance (15 kOhm, later 30 kOhm with 6 uA tails) and 50 pF at VMID to keep the crossover. The core with ideal bias improved at ss and ff, but in the whole circuit the output common mode at ff rose to 213 mV and the gain at code 31 fell to 17.5 dB (15.3 dB in the `func` bench), so fg_cmfb went back to 72 kOhm, 3 uA tails and 20 pF. The likely cause is the headroom of the mirror diodes, found later (below), which larger tail currents make worse.

**False operating point with the outputs near VSS.** At ss, codes 1, 3 and 5 converged to a state with VMID near 40 mV. There the tails of the fg_cmfb pair starve, so the trim cannot pull VCP down and the replica follower sits reversed. Fix: a common-mode start-up in fg_cmfb, a detector on VMID that pulls VCP down while VMID is under about 0.45 V and draws 0.2 uA otherwise.

**MIM capacitors over the 30 µm side limit.** The 20 pF common-mode capacitor was drawn as 50 µm MIM squares. Fix: eight nfet_01v8 gate capacitors of 30 µm by 10 µm, and 27 µm MIM squares for the integrator.

**Gain short at ff, 85 C and 1.71 V.** With resistors low the `ac` bench read 17.39 dB at code 31 against 18 dB (review case C1). The PMOS loads (60/2) had a VDSAT of 0.65 V with only 0.73 V across them, so each shunted RL with 59 uS against RL's 139 uS. Fix: loads of 120/2 (VDSAT 0.51 V, 18 uS), the branch 20 % wider (M1 9.6/0.5, M2 144/0.5) and RL 7.2 kOhm, which give 19.5 dB there and 23 MHz at tt.

**Wider loads alone moved the output common mode by 250 mV.** With the loads at 120/2 and nothing else changed, the output common mode sat 204 mV low at ss and 254 mV high at ff, 1.71 V. The higher output impedance exposed the replica's error, which the proportional trim cannot remove. The narrow M1R (0.8 um) has a higher threshold than the 4 um fingers of M1, so the replica ran 11 to 26 % low at ss. Fix: M1 is drawn in 1.6 um fingers and M1R is exactly one of them, so the replica is a sixth of a branch and tracks it within 2.5 % (from 0.72 V to 1.4 V of VC at tt, ss and ff).

**Trim pair starved at ss and stuck at ff, 1.71 V.** At ss the nfet_01v8 pair needed so much gate voltage that its tails sat in triode (1.3 uA of 3 uA). At ff and 1.71 V the pfet_01v8 1/2 mirror diodes needed about 1.4 V, so the drains of the pair fell below their sources and the trim gave 0.3 uA for a 170 mV error. Fix: an lvt pair and lvt mirror diodes of 4/1. The error is now 41 mV at worst over the corners, both supply edges and both common-mode edges.

**Code 0 near 0 dB at ff.** With the driver's common mode 25 mV above VCMI, code 0 read -0.24 dB at ff and 1.89 V, with code 0 at 9.4 mV above VS. Fix: the first string segment is 190 ohm instead of 470 ohm, which puts code 0 at 3.8 mV and -1.35 dB in that case.

**P-well junction models.** The first cut modelled each follower's p-well junction to the deep n-well with sky130_fd_pr__diode_pw2nd_05v5, which is the model of an n+ diffusion in p-well (about 0.79 fF/um2 at this bias) and not of this junction. With the junction model that belongs here, sky130_fd_pr__model__parasitic__diode_pw2dn, the gain at code 0 had risen by 4 dB at ss and ff. The cause is in the simulation of that model: with area=180 at ff, 85 C, 6.7 uA flowed into the diode at the follower source while only 4.6 pA left at its cathode, so Kirchhoff's current law failed at the element (a lone branch of M1 and M2 with a 0 V ammeter in series with the diode). At area=18 it drew 2.6 pA, as it should. The extra 6.7 uA through the follower raises its gm, which matters most at code 0, where the branch carries 65 uA. The pw2nd_05v5 model in turn has a series resistance near 1e-9 ohm, with which a supply ramp stopped on a tiny time step at 0.18 to 0.6 us in every integration setting tried. Fix: Magic extracts this junction as an area capacitance only (0.12 fF/um2, no diode), so the schematic carries no p-well diode and the extracted netlist carries the capacitance.

**Core bench read 17.4 dB at ff.** The first core bench held VC 0.525 V above VS, its value at tt. At ff the string gives 0.70 V at code 31, so the bench understated the gain by 2.5 dB. Fix: the bench drives VC through fg_bias, fg_dac and fg_vcbuf as schematics at code 31, so VC follows the corner as in the product.

**Layout, first checks.** LVS found four pw2nd_05v5 diodes in the schematic and none in the layout (the entry above). The first DRC run found gate contact bars of single-finger 0.15 um devices only 0.15 um wide (li.1, ct.4, met1.4), NPC of dummy gates 0.09 um from the bar's (npc.2), tap-ring corner contacts (licon.2) and resistor PSDM against ring PSDM (psdm.1). Fix: a 0.45 um bar under one NPC, contacts kept clear of ring corners and one PSDM over the resistor bank.

**Planted circuit fault no longer reached the simulation.** The fault `core_load_length` shortened RL in spice/fg_core.spice. Once the whole circuit simulates the extracted core, that patch changes only the schematic that LVS compares, not what is simulated. Fix: the planted circuit fault is now a swapped input pair in fg_cmfb (`cmfb_trim_swapped`), which moves the output common mode by 760 to 870 mV at every corner.

**Output common mode 125 mV from VDD/2 under mismatch.** Over 10 mismatch samples at tt the worst code was 125 mV from VDD/2 in one sample, always at the low codes. M1R, a single 1.6/0.5 finger, has a threshold spread of several millivolts against M1, which is a large share of M1's overdrive near the edge of triode, and the 3 uA trim of fg_cmfb ran near its end. A trim with 36 kOhm alone brought the worst sample to 88 mV and 6 uA tails to 73 mV, which showed that the trim's own offset was left. Fix: M1R is a stack of two pairs of M1 fingers (one finger's current from four fingers' area), and the trim pair and its mirrors are 8/2 with 6 uA tails and 36 kOhm. The worst sample is now 43.8 mV, and the common-mode margin 55 degrees at ff (all blocks extracted).

## Stretch rows

The stretch rows ask for 8 nV/rtHz and 25 MHz at tt, where the channel gave 8.36 nV/rtHz and 22.8 MHz with every block extracted. Three attempts were made, each recorded below with the runs that judged it.

**Attempt 1: M1 with twice the gate area.** M1 and M2 went to L = 0.7 um at the same W/L (M1 14.4/0.7, M2 201.6/0.7, the replicas alike) with RL 6.6 kOhm, which cut M1's 1/f noise by half. On schematics at tt (`signoff sim --schematic`) the noise fell to 7.33 nV/rtHz and the bandwidth was 26.3 MHz at 20.4 dB, with loads at L = 3 um 7.06 nV/rtHz and 25.7 MHz. Extraction had cost the old circuit 9 % of its bandwidth (25.2 MHz on schematics against 22.8 MHz extracted), mostly from about 80 fF of wiring on each output, so about 23.8 MHz was expected extracted. The longer follower adds drain capacitance at the output, and the branch current can rise only about 10 % within the 1.6 mW of the power row, so this route was left before drawing it.

**Attempt 2: VSN lowered, loads at L = 3 um.** The branch transconductance is gds1 Af with gds1 near I/VSN, so for a given branch current a lower follower source voltage buys transconductance. XRR went from 10 to 8.7 kOhm (VSN from 108 to 91 mV at tt), M1 to 12/0.5 to keep the current, the loads to 120/3 for their noise, and RL to 5.7 kOhm. Extracted at tt this gave 20.0 dB, 27.2 MHz, 6.88 nV/rtHz and 1.525 mW. Two faults showed. The larger K1 raised code 0 by about 0.9 dB more than code 31, so with RL first at 5.9 kOhm the fast corner read -0.90 dB at code 0 with 1.89 V and the driver 25 mV high, less than 1 dB under the row's 0 dB. The first string segment was shortened from 2.07 to 0.8 um (code 0 from 3.8 to 2.4 mV above VS) and RL lowered, which gave -1.18 dB there. A 0.5 um segment had failed Magic's xhrpoly width check (P+ poly.1a). The sign-off run then failed `cmfb_phase_margin` with 44.98 degrees at ff, code 0 (55.2 degrees before). The longer loads put 50 % more gate capacitance on VCP and lowered the replica diode's gm, so the second pole of the common-mode loop came down.

**Attempt 3: loads back at L = 2 um.** With the loads at 120/2 and RL 5.8 kOhm the common-mode loop keeps at least 56.8 degrees at ff, at the cost of about 0.25 nV/rtHz. In the sign-off run that the datasheet names, every row is met at every corner, and at tt the channel gives 19.98 dB, 27.4 MHz, 7.13 nV/rtHz and 1.53 mW, so both stretch rows are met. The gain rows keep 1.24 dB of margin at the top (19.24 dB at ss, 1.71 V, driver 25 mV low) and 1.13 dB at the bottom (-1.13 dB at ff, 1.89 V, driver 25 mV high). Over the crossed cases (`make crossings`) the top margin is 1.21 dB, at ss with 85 C.

## Bias

**Zero-current state was a valid operating point.** The start-up of fg_bias only kicked the core through a capacitor during a supply ramp or at power-down release. In a DC operating point the kick node floated and the whole circuit failed to converge at code 0. Fix: a weak always-on pull-up (two pfet_01v8 of L = 20 µm in series, 0.2 µA) keeps the kick node high whenever the core is off.

**False drift in the start-up bench.** Trapezoidal integration left a slow drift on the ammeter currents, so the start-up time read 6.6 µs while every node was flat. Fix: Gear integration with a 5 ns maximum step.

**Bias current 4 % low once the resistor was drawn.** Drawn as two equal segments, the bias resistor gained the contact resistance of a second pair of heads (about 255 ohm a head), and the current at tt fell from 9.97 to 9.56 uA. Fix: XRB is 47.4 um long instead of 48.5 um, which gives 9.94, 7.36 and 15.42 uA at tt, ss and ff, extracted.

## Gain-control DAC and VC buffer

**String bottom below ground.** With a single sink at the end of the string, the bottom node fell to 35 mV at VS = 0.6 V and below ground at VS = 0.45 V. Fix: four group sinks, only the one below the selected group on, which keep the bottom above 0.44 V.

**VC followed the bias ramp at wake.** With the hold switch closing at power-down release, VC lost 140 mV by charge sharing with the floating string and then tracked the bias ramp. Fix: a release timer closes the hold switch about 0.75 µs after release, when the string already carries its current.

**Step on VC at power-down entry.** The hold switch opened after the buffer and the sink had already moved the string, a 20 mV step. Fix: a series switch driven directly from PD.

**Charge injection onto VC.** The L = 1 µm hold switch injected 2.9 mV at ff. Fix: a minimum-size switch next to VC (0.8 mV).

**Code-dependent offset of the VC buffer.** nfet_01v8 loads left the input pair with 0.12 V at ff and VS = 0.45 V, so the offset moved from +1.9 to -3.5 mV across codes. Fix: nfet_01v8_lvt loads and driver at L = 2 µm (±0.7 mV).

**Gain at code 0 spread over 5 dB under mismatch.** Over 10 samples at tt the gain at code 0 ran from -9.2 to -3.6 dB, since code 0 sits only 3.8 mV above VS. The cause was the offset of fg_vcbuf, 7.8 mV standard deviation from its lvt 10/0.5 input pair. Fix: a 40/1 lvt pair in eight fingers (3.2 mV), with the Miller capacitor raised to 3.3 pF to keep the margin (below). The gain spread at code 0 is now 1.0 dB standard deviation, much of it from the core's own M1 and M2 mismatch.

**Standard-threshold input pair out of headroom at ss.** pfet_01v8 has about half the threshold mismatch of pfet_01v8_lvt for the same area, so it was tried first. At ss, 1.71 V and 0 C its tail node sat at 1.69 V, the tail source was in triode, and the starved pair slewed TOP so slowly after release that the wake with a code change took 1.8 us. Fix: the lvt pair, as the first cut had it, made larger instead.

**Wider input pair cost phase margin.** The 40/1 pair loads the tap tree, and with 2.2 pF of Miller capacitance the margin at ff fell from 58.8 to 49.4 degrees (schematics). Fix: 3.3 pF in three MIM units, which gives 59.7 degrees on schematics and 56.6 degrees with every block extracted.

**VC droop and slow recovery after drawing the DAC.** The first drawing of fg_dac moved VC by 3.8 mV across power-down (0.2 mV on the schematic) and took 1.4 us after release to return within 1 mV. The hold and timer nets ran beside PD, pd_n, ready and ready_n, and the switching edges coupled onto the held node. Fix: VC and the hold link are wired locally, the string's VC node runs beside VSS, VSS lines separate the held nets from the logic, and the power-down and hold gate lines are kept apart. Droop is now 1.1 mV at worst, and VC is back within 1 mV 0.13 us after release (extracted).

## Test multiplexer

**Copy error with the input pair at L = 0.5 µm.** The error grew 45 mV per volt of input because the two halves sat at different drain voltages. Fix: L = 2 µm for the NMOS pair.

**Kickback from the 50 pF bus.** Connecting the bus at VDD moved the selected node by 1.1 mV. Fix: a 10 pF capacitor on the buffer output ahead of the isolation resistor and a small PMOS input pair.

**Slow bus settling.** A 50 kΩ isolation resistor took 19.1 µs to settle at ss. Fix: 35 kΩ and 20 µA tails.

**Feedback line coupled into the buffer inputs.** In the first drawing of fg_testmux, the FB gate tracks ran next to those of INN and INP (3.9 and 3.2 fF), and connecting the bus moved VC by 0.61 mV. Fix: FB on the track nearest the ring and the inputs on the farthest, 0.33 fF and 0.50 mV.

## Sequencer and benches

**First planted circuit fault did not fail at every corner.** Standard-threshold followers in place of the lvt ones gave 11.9 nV/rtHz at tt, just inside the noise row. Fix: the planted fault is now a decimal slip in the load length (RL about 1 kOhm), which takes the `func` gain to 3.4 dB at tt.

**TCLK counted twice through the input bridge.** With separate in_low and in_high an edge passed through an unknown level, and Icarus counted both 0 to x and x to 1 as a posedge (26 wait cycles at ss). Fix: a single bridge threshold at VDD/2.

**Operating point lost at low codes.** The whole circuit converged at code 31 but not at code 0 after the bias fix, and an AC loop that altered the code sources carried one code's trouble into the next. Fix: node hints (`.nodeset`) for VS, VCMI, VMID, VCP, the outputs and the follower sources inside the bench's channel subcircuit, and a fresh operating point for each code (`alterparam` and `reset`). With the hints in place, the `ac` and `offset` loops later went back to setting the code with `alter`, with gmin stepping from the hints at each code (see CI over 30 minutes below).

**Wake bench without an operating point.** Three whole circuits at codes 0, 16 and 31 in one deck had no operating point at tt, and a start from zero with a supply ramp stopped on a tiny time step. Fix: the bench starts in power-down, where every loop is off and the point is simple, powers up at 1 us and powers down again from 4 us to 14 us.

**Spikes on the test-mode output.** With a 5 ns step the output showed spikes of 5 mV on a 4 mV tone at code 0, so two steps read lower than the one before. Gear integration stopped on a tiny time step at a bridge edge instead. Fix: a 20 mV input, 1 ns edges on the output bridges, and a sine fit that drops outliers and fits again.

**Load replica conducting in power-down.** With VC held and the input common mode still up, the replica branch drew about 25 uA in power-down (review case C2). Fix: fg_core takes PD and opens the replica with a series switch. The `pd` bench holds the input common mode of a second circuit at 0.6 V to show it (0.04 uA at ff, 85 C).

**Test-bus buffers out of reach of a probe.** The buffers of fg_testmux were flat in the block, so a loop break needed a source inside the product netlist. Fix: each buffer is a subcircuit of its own in the same file (fg_testmux_nbuf and fg_testmux_pbuf). A deck that instantiates only those subcircuits failed with 'unknown subckt', because signoff copies a cell's netlist only into decks that instantiate the cell itself. The `tmux_stb` bench therefore also ran fg_testmux as a closed follower in four cases and reported their peaking. Once fg_testmux was drawn, its extracted netlist is one flat subcircuit with no buffer inside to reach, so BUFO and FB became ports of the block, joined in fg_analog, and `tmux_stb` opens the loop between them on the block itself.

**Shared stability deck lost its operating point.** The two stability benches were merged into one include with both loop breaks as 0 V sources. At ss one code then had no operating point, although the circuit was unchanged, because the extra sources change Newton's path through a fragile DC solution. Not fixed: the two decks stay separate, each with only its own break, as they were when they passed at every corner.

**ngspice control-language traps.** `shift` is a command name, so `let shift = ...` silently did nothing. Vectors made with `let` belong to the plot of the last analysis, so loop results are kept in the `const` plot. A `>` in a `let` line is an output redirect (use `gt`), and `v(a, b)` with a space breaks a `meas` line. A one-point `ac` leaves a scalar, so `response[0]` fails with 'indexing a scalar' and the figure is taken from the vector itself.

**Low-power cells in the synthesised sequencer.** abc mapped part of the sequencer onto lpflow isolation cells, which have a second supply pin. Fix: scripts/sequencer_netlist.py keeps lpflow and probe cells out of the mapping.

**Hold slack under the margin that the flow repaired to.** With HOLD_SLACK_MARGIN at 0.1 ns, the repair after the clock tree and after global routing found no hold violation, yet the routed sequencer with extracted parasitics had 0.09 ns at the fast corner (RST_N to the removal check of the reset flops). The repair judges estimated parasitics, and the routed wires took about 10 ps off. That met the specification's row but not the project's reserve of 0.2 ns for logic still to be added. Fix: HOLD_SLACK_MARGIN of 0.3 ns, which inserts 17 hold buffers after the clock tree and gives 0.306 ns (fast corner) with setup slack unchanged at 7.94 ns.

## Range decoder

**Short pulses through a window.** In the first run of `make decoder` the line cells passed every pulse (transport delay), and at 0.97 ns a cell a 0.5 ns pulse on one code bit reached the outputs, two of them through a far range. Both edges of such a pulse sit inside one two-cell window, so the flag has gaps, and the pulse reaches the latches just as the flag rises. Not fixed in the logic: the kit's delay cell has a slow inner stage that stops a pulse shorter than its delay, so the bench models the cells as inertial, and the design guide names the case as a limit. In operation each code pin moves once for a change.

**Slow transistor bench.** The first `decoder_block` deck, 22 steps 100 ns apart with `tran 10p 2.4u 0 20p`, was still running after 18 minutes at tt. ngspice took every one of the 20 ps steps on about 1,400 transistors. Fix: steps 50 ns apart and `tran 1n`, so that the quiet stretches take large steps. With the tolerance of the next entry a corner still takes about 11 minutes on one core.

**Far range from a coarse time step.** At the default truncation tolerance the `tran 1n` run at tt reported G2EN low for 2.85 ns in the step from 21 to 15, which must keep G2EN high. ngspice had taken steps of 0.2 to 0.5 ns on the lines, about half a cell delay, and in 125 ns it kept only 202 points. The same step alone with steps of at most 20 ps showed the flag high from 0.3 ns after the first bit until the outputs moved, and G2EN still, and so did a run with `trtol=1` (edges within 35 ps of the 20 ps run, 428 points). Fix: the deck sets `option trtol=1`, and with it the whole deck shows no wrong range at tt, ss or ff.

## Model

**Square-law triode fit.** The first fit of M1 to K1((VGS - VT) VDS - VDS^2/2) missed the swept currents by up to 31 %, because the low codes hold M1 in moderate inversion. At code 0 the branch then had no solution at all, since the parabola turns down above VDS = VGS - VT and VSN sits at 0.186 V there (tt). Fix: one EKV law for M1 and M2, which reduces to the square law in strong inversion.

**Code 0 four decibels low.** With the EKV law fitted to currents only, the model's gain at code 0 was -10.9 dB against -6.9 dB from `ac` at tt, while code 31 agreed within 0.01 dB. M1 sits at the edge of saturation at code 0, and the law went into saturation too sharply, so gds1 was 42 uS against 63 uS in the kit's model. Fix: drain-induced barrier lowering in the law, fitted to currents and conductances in a band of 50 mV around the VSN that the codes reach. Every code now lies within 0.75 dB of `ac` at every corner (run of commit 9e9513d).

**1/f noise taken as exactly 1/f.** Fitting each device's drain noise to A + B/f missed the density at 1 MHz by 31 % for M1, and the model read 8.83 nV/rtHz against 8.36 from `.noise` at tt. The kit's lvt NMOS follow 1/f^1.2 and the lvt PMOS 1/f^0.88. Fix: the exponent is fitted with the rest, in logarithms, which matches each density within 0.1 % from 1 kHz to 100 MHz.

**No branch solution under the floor.** The first run of the three-range model at tt stopped in the HD3 search at code 0 with "no source voltage balances the branch at VC 0.935 V, VS 0.367 V". The floor was a constant 5 uA, and at the search's largest swings the follower is nearly off, so no follower source above VSS could carry the floor. Fix: the floor's current falls as 1 - exp(-VSN/Ut) near VSS, as its weak-inversion device leaves saturation. Above 0.15 V it is within 0.3 % of the measured floor, so no code's gain moves.

**Range law off by 0.44 dB.** The first fit of each range's law, Gm = Af N K1 (VC - VS + V0), was a straight line through Gm/(N K1) against VC - VS by absolute error, and it missed the full branch solution by up to 0.44 dB in range C at tt, mostly at the bottom of the range, where Gm is smallest. The follower gain of the codes falls from 0.77 to 0.63 across range C, which no straight line follows. A second form, with Af the mean of the codes' follower gains and V0 the mean of gds1/(N K1) - (VC - VS), missed by 0.91 dB. Fix: the straight line is weighted by 1/Gm, so it fits the relative error, which gives 0.12, 0.18 and 0.31 dB in ranges A, B and C at tt (schematics). The 32-code table keeps the full branch solution, and the law serves as each range's summary.

**Model 0.3 dB low on the drawn core.** Run on the extracted blocks at tt after the drawing of fg_core with the three ranges was merged, the model's gain at code 31 was 0.31 dB under the transistors and the table up to 0.58 dB under the whole circuit (code 0), so `model_table_match` failed. The control run measured 5.02 kOhm at each output at code 31, where the model, with RL from the schematic's device, gave about 4.8 kOhm. The drawn RL is two res_high_po_1p41 segments of 12.1 um, whose two heads make 6.13 kOhm against 5.85 kOhm for the one 24.2 um device of the schematic. Fix: RL is solved from the output resistance that the control run measures at code 31, beside the load's and the follower's fitted conductance. The same run's logs then gave 0.02 dB at code 31 and 0.18 dB over the table. A unit of M1 as the schematic gives it (three devices of 4/0.5 in three fingers) and as drawn (three fingers of 1.335/0.5 side by side, three in series) carry the same current within 0.14 % from 0.7 to 1.3 V on the gate, so M1 was not the cause.

**Planted tap fault no longer caught.** The `dac_taps_swapped` fault swapped the wires of taps 20 and 21, which were neighbouring codes while the taps followed the codes. With the taps in string order, tap 20 belongs to code 18 and tap 21 to code 7, so the swap moves each of those codes by about 12 mV of VC - VS within its own range. By the model's table at tt the steps next to them stay at 0.44 dB or more, and `model_gain_monotonic` would still pass. Fix: the fault swaps taps 24 and 25 (codes 8 and 9, selector Xmux1_12). The same swap made in the schematic of fg_dac gave a step of -0.81 dB from code 8 to 9 at tt, and the row failed (`signoff sim ... model --corner tt --schematic`, run build/explore/fault_tt, with the schematic restored after). The patch itself, applied to layout/fg_dac.py and drawn, gave -0.82 dB on the extracted blocks at tt (run build/explore/fault_drawn_tt of commit 89055db, with the drawing restored after). The sign-off run's fault check, which runs every row of the clean copy first, was not run.

## Layout of the other blocks

**Gate capacitors too far from a tap.** Magic's LU.2 flagged the middle of the 30 um gate-capacitor fingers of fg_cmfb. Fix: substrate tap stripes between neighbouring capacitors.

**MIM bottom plate floating.** Two MIM units of fg_cmfb 1.5 um apart left one bottom plate unconnected, because the plate reaches only 1 um out. Fix: a 1.1 um gap, so the plates join. The third Miller unit of fg_vcbuf later sat within 1.34 um of the right channel's metal 3 (capm.11). Fix: the block's width follows the capacitors read from the schematic.

**Divider halves merged by LVS.** The VOCM riser of fg_cmfb started above the met1 that joins the two halves, so LVS saw one resistor. Fix: the riser starts 0.5 um into the head.

**Merged via2.** Two tracks of one net a few nanometres apart (a ring's VSS track and a logic rail in fg_testmux, two VSS tracks in fg_dac) gave overlapping via2 cuts (via2.1a). Fix: such rings join their net in metal 3, and coordinates are snapped before a track is placed. A via2 under a capacitor of fg_testmux (capm.8) moved to a metal 3 tab beside the bank.

**fg_dac string too tall for its block.** With one tap per code for each gain range, the segment from VC to the first tap (Xseg0) is 158 um long, so a string of one stripe a segment would have been 158 um tall. It was first folded into four stripes, each shortened so that the three extra heads kept the schematic's resistance, and LVS refused it: the merged resistor measured 154.22 um against 158.08 um, outside its 1 % on length. Fix: two stripes of 78.39 um, whose one extra head (1.29 um) falls within the tolerance. The string is now 78.4 um tall.

**TOP shorted to VSS in the redrawn fg_dac.** The kit cells' rails and metal 1 tracks run left to the channel under the first stripes of the string, and they crossed the bottom head of the top segment, which carries the TOP pin. Fix: the string hangs so that every stripe over those tracks clears them, except the two halves of Xseg0, whose heads lie below the kit cells.

**One finger too many in the sink of fg_dac.** The diode and the sink share one diffusion, and the dummy at its right end was placed one finger past the end. That left an active finger from VSS to VSS with its gate on IBIAS, and LVS counted 18 nfet_01v8 against 17. Fix: the dummies are the first and the last finger of the row.

**VC droop from a gate line beside the hold capacitors' track.** In the first sign-off run of the redrawn fg_dac (extracted), VC moved by 1.0 to 2.6 mV across power-down at tt, ss and ff against -0.40 to 0.24 mV on the schematic at tt. The VC track under the hold capacitors ran next to ready_n on one side and the timer track on the other. Fix: a VSS track between ready_n and VC, and the capacitors' VSS track between VC and the timer. VC now moves by -0.57 to 0.40 mV at tt, ss and ff (sign-off run build/signoff/fg_dac of commit d9af20e, extracted).

## Core layout for the gain ranges

**Enable shorted to power-down.** The first drawing of the switch row abutted XMIN and XG2IN on a shared VSS column, and LVS found PD and G2EN shorted. A 0.15 um gate's contact bar is widened to 0.45 um, but the two gates were only 0.44 um apart, so the two bars merged. Fix: switches with different gates are never abutted and sit 1.5 um apart.

**Dummy tie against the replica floor's gate bar.** XFLR was abutted beyond the right dummy of the floor pair. The dummy's li tie to the outer column came within 0.06 um of XFLR's gate bar (li.3 and li.c2 in Magic, li.3 in KLayout). Fix: XFLR takes the place of that dummy and shares the pair's last VSS column.

## Gain ranges

These entries cover M1 in three gate groups. A figure is from `signoff sim --schematic` with every block as a schematic unless the entry names another run, such as a sign-off run on the extracted blocks.

**Boundary steps follow the corner.** With every range's taps set at tt for 0.86 dB a step, the `ac` bench gave steps of 0.78 to 0.98 dB at tt, but 0.18 and 0.28 dB at ss and 1.90 and 1.60 dB at ff across the two boundaries (codes 10 to 11 and 21 to 22), against 0.5 to 1.2 dB. Inside each range the steps stayed between 0.63 and 1.05 dB at every corner. A deck that forced VC - VS and swept it in each range (fg_bias, fg_core and fg_cmfb as schematics) showed two parts. At 0.5 V of VC - VS the gain of range A moves by +1.28 dB at ss and -2.28 dB at ff against tt, and range C by only +0.76 and -1.55 dB, because the follower gain Af is near 0.9 in range A and 0.62 in range C. In every range the gain also moves less over the corners at the bottom of the range than at its top (range A +1.00 dB at 0.2 V against +1.28 dB at 0.5 V at ss), because M1's overdrive sits an offset away from VC - VS that moves with the corner and weighs more where VC - VS is small. A boundary joins the top of one range to the bottom of the next, so both parts add there. Two changes were tried in the same deck and left the spread nearly as it was. A current floor of 100 uA a side, which brought the followers of range A closer to the current density of range C, gave boundary steps of 0.30 to 1.70 dB over tt, ss and ff. Followers split into groups like M1, so that Af is the same in every range, brought the ranges' shifts together (range A +0.92 dB, range C +0.75 dB at ss) but still gave 0.47 to 1.54 dB, from the second part alone. The taps first put 1.2 and 1.1 dB across the boundaries at tt, which gave 0.39 dB at ss and 2.07 dB at ff (see the next entry for what that left). Not fixed in this cut. More units per range at the bottom of each range, or a VC offset that follows M1's threshold against the follower's, are the next candidates.

**Gain not monotonic at ss with the driver 25 mV low.** With 1.2 and 1.1 dB across the boundaries at tt, the `ac` bench at ss, 1.71 V and the driver's common mode 25 mV under VCMI gave 0.03 dB from code 10 to 11 and -0.07 dB from code 21 to 22 (-0.01 dB at 1.89 V), while the corner itself gave 0.39 and 0.47 dB. A low driver lowers the follower sources and with them the overdrive of M1, which costs most at the bottom of each range. Fix: the boundaries take 1.65 and 1.6 dB at tt and the steps inside a range 0.81 dB, so code 0 stays at -6.7 dB. Every step is now at least 0.55 dB at ss and ff at both supply edges and both common-mode edges, and at tt the steps run from 0.66 to 1.64 dB. The cost is a boundary step of up to 2.6 dB at ff with the driver 25 mV high, against the aim of 1.2 dB.

**Input range at codes 11 and 21 under 0.5 Vppd.** In the first run of the `range` bench the largest input for -40 dBc was 0.43 Vppd at code 11 (tt) and 0.38 Vppd at ss. At the bottom of range B each branch carries three times the current of range A at the same VC - VS, so the follower sources sat about 0.13 V over VSS and met the floor's saturation voltage first. Fix: a 5 kOhm segment under the VCMI replica, shorted in range C, lifts VCMI and the follower sources by 50 mV in ranges A and B, which gave 0.52 Vppd at tt and 0.50 Vppd at ss, and 0.52 and 0.49 Vppd with the taps that followed (next entries). Code 21 stays at 0.48 Vppd at tt (0.46 at ss, 0.44 at ff) because the output reaches -40 dBc first, at 1.68 Vppd at tt with the 11 dB of code 21, as code 31 does at 1.69 Vppd. Not fixed.

**Gain spread over mismatch set by the string current.** Over 10 mismatch samples at tt the gain spread 1.18 dB at code 0, 0.96 dB at code 11 and 0.55 dB at code 31 (standard deviation), against the aim of 0.2 dB, and the present circuit spread 1.21, 0.92 and 0.35 dB in the same deck. Every code moved together in each sample. VC - VS at code 31 ran from 0.474 to 0.583 V over the samples, and the voltage of the string's diode followed it (8.7 mV over the samples, in weak inversion), so the string current from fg_bias varies by about 10 % from sample to sample. A 2.7 mV threshold offset between the two devices of the constant-gm core is about 5 % of its 10 uA. The units of M1 are no longer the limit. In ranges A and B the gain follows the string current by more than one to one, because the taps there sit 40 to 80 mV above what M1's overdrive needs. The three entries that follow record what was tried on fg_bias. A copy of the project with the two devices of the constant-gm core at 16 times their gate area (same W/L, L = 8 um) roughly halved the spread in the same deck (0.67 dB at code 0, 0.53 dB at code 11, 0.30 dB at code 31), so the core pair is most of it and its mirrors hold the rest. That copy was not run for start-up or stability and is not part of the project.

**Gain spread, first attempt: a reference of four and sixteen times the area, too slow to start.** Before any change, 30 fixed-seed samples of the `gain_spread` bench at tt (commit 0a77cc9) gave a standard deviation of 0.82, 0.54, 0.68, 0.46, 0.57 and 0.37 dB at codes 0, 10, 11, 21, 22 and 31. A deck of fg_bias alone (outside the project), which moved each device by one sigma of the kit's mismatch and read the IDAC current at tt, put the spread of that current at 4.3 %, of which XMN1 gave 3.2 %, XMP2 1.9 %, XMN2 1.6 %, XMP1 1.2 % and XMO1 0.7 %. The constant-gm pair went to 16 times its gate area at the same W/L (10/8 and 40/8), the mirrors and outputs to four times (32/6), and XRB to twice its width (2.82/95.7), which trims the current back to 10.39 uA. The current spread fell to 1.45 %, and 30 samples gave 0.34, 0.21, 0.28, 0.17, 0.23 and 0.14 dB. Start-up failed. The `startup` bench read 1.52 us at ss against at most 1 us, and `wake_change` read 2.0 us at ss. After the kick the current overshoots to about three times its final value, and PG then settles with a time constant near 0.3 us, set by the gate capacitance of the seven PMOS devices, which grew fourfold. A kick of four times the current (XMS1 1.68/1) still took 1.47 us, and a weaker one was slower. The change was not kept.

**Gain spread, second attempt: a reference sized for its start-up.** A sweep of the same deck over the pair's and the mirrors' sizes traded the current spread against the start-up time at ss, from 4.3 % and 0.35 us (as drawn) to 1.45 % and 1.5 us. With the pair at 7/6 and 28/6, the mirrors at 16/4 and XRB at 2.82/98.5, the current spread was 2.2 % and the start-up 0.68 us at ss. The 30 samples gave 0.44, 0.28, 0.36, 0.23, 0.30 and 0.19 dB, the `wake_change` bench 1.0 us at ss, and the `ac` bench met every row at ss and ff (19.50 and 20.05 dB at code 31, -8.70 and -4.63 dB at code 0, steps of at least 0.55 dB). The mirrors then held most of what was left (XMP2 1.45 %, XMN1 1.06 %, XMP1 0.93 %), and a longer mirror cost start-up time, so this was replaced by the third attempt.

**Gain spread, third attempt: degenerated mirrors.** A res_high_po resistor of about 14.5 kOhm (1.41/60) under the source of each of the seven PMOS devices takes 145 mV, which lowers the current error from a mirror's threshold offset by about 2.2 times without adding gate capacitance on PG. The pair stays at 7/6 and 28/6, the mirrors go back to 16/3 and XRB is 2.82/97.8 for 10.39 uA. The bias deck gave a current spread of 1.5 % (XMN1 1.02 %, XMP2 0.75 %, XMN2 0.51 %, the source resistors about 0.45 % together). The 30 samples gave 0.40, 0.23, 0.32, 0.19, 0.26 and 0.16 dB, the `startup` bench 0.71 us at ss, and the other rows that were run are met (see the design guide, Gain ranges). The spread still misses 0.2 dB at codes 0, 10, 11 and 22. At code 0 the sensitivities of the schematics (one sigma a device, code 0 only, tt) leave 0.20 dB from fg_vcbuf (its input pair and its load mirror in equal parts), 0.13 dB from fg_core (M1's first group, the replica XMR) and 0.08 dB from the string's diode and sink in fg_dac, 0.25 dB together even with a perfect bias current. That part needs a lower offset in fg_vcbuf and larger units in M1's first group. The degenerated mirrors also leave XMN2 less headroom (0.19 V from drain to source at ss, against 0.34 V before). The change was not kept in the product: code 31 fell to 18.91 dB at ss, 1.71 V with the driver 25 mV low (`ac_edges`), under the 19 dB that keeps 1 dB of margin on the maximum gain, and fg_bias would have to be redrawn with the resistors and the new pair. The gain sigma rows stay open with this attempt's figures as the best.

**Common-mode rejection at code 0 set by M1's first group and the loads.** Over 30 samples at tt the input common mode reached the differential output 23.0 dB under the gain of code 0 in the worst sample (39.2 dB at code 31), against 40 dB. The `spread` bench now also moves each device by one sigma and reads the common-mode transfer at code 0 as a complex number, whose changes add in quadrature. On the schematics before any change, fg_core gave -38.5 dB against a gain of -6.7 dB, so about 32 dB of rejection for one sigma, and every other block was under -200 dB. The first group of M1 gave -40.3 dB (its top device, next to the follower source, most), the PMOS loads -43.2 dB, the followers -61 dB, the load resistors -73 dB, the floor -80 dB, and the sense resistors, the VCMI replica and the other groups of M1 under -140 dB. At 1 MHz VC follows VS (1.03 V/V), the follower sources move by 0.79 V/V and VCP by 0.5 V/V, so each branch carries the common mode as a current about twice its differential signal current, and the loads carry it too. A threshold offset of M1 changes gds1 and with it the gain of one side, and a threshold offset of a load changes the share of that common-mode current that it takes. A test deck with VC held by 1 F at signal frequency cut the loads' share by 8.5 dB but raised M1's by 2.9 dB, about 1 dB worse in all, so VC following VS is not the cause.

**Common-mode rejection, first attempt: M1's first group at four times its area.** G1 became two parallel stacks of six 4/0.5 devices on each side (same 8/3, four times the gate), which the sensitivities put at -45.9 dB for the group and -41.2 dB for fg_core, 2.3 dB more rejection with code 0 at -7.07 dB. The loads then set the limit. Their -43.2 dB alone leaves about 36 dB of rejection for one sigma, so no sizing of M1 reaches 40 dB in the worst of 30 samples, and longer or larger loads cost the common-mode loop its margin (see Stretch rows). The attempt was judged from the sensitivities alone, because added devices move the fixed-seed draws among the devices, so the worst of 30 samples compares poorly with the one before. The change was not kept, because the gain is small and the drawn fg_core would need the new group too. Common-mode current that reaches the outputs through one matched path, such as a source at VMID in place of the loads' common-mode swing, is the next candidate.

**Taps of two ranges closer than the shortest segment.** Taps of different ranges interleave along the string, and up to nine pairs wanted less than the 118 ohm (2.4 mV) of the shortest 0.8 um segment. The lower tap of each pair takes that segment, which moves its code by up to 2 mV.

**Locked DAC row failed with the taps in code order.** With one tap per code for each range and the tree's leaf k on the tap of code k, VC - VS fell by about 0.24 V from code 10 to 11 and from code 21 to 22, so fg_dac's locked row (VC - VS rising by at least 1 mV a code) failed by design (-215 to -272 mV on the extracted block). Fix: the taps are numbered in string order, so VC - VS rises with the tap select of fg_dac, and the decoder maps each code to its tap through a table (rtl/fg_range_map.sv). `signoff run signoff/fg_dac.toml` then ended SIGNOFF PASS with 2.34 mV at tt (smallest step between neighbouring taps), and the tap wiring crossed on 3 tracks instead of 16.

**Floor's gate switch pulled the string's bias.** The floor's gates were cut from IBIAS by a transmission gate in range C and held at VSS. On a change out of range C the discharged gates (about 2 pF) shared charge with IBIAS, the gate of the string's sink, and the string current fell to about 8 % for a few nanoseconds and was still 38 % low 50 ns later (schematics, ss, 0 C, 22 to 21). Fix: the floor's gates stay on IBIAS, and a minimum switch in each drain (and in the replica's) opens the floor in range C.

**Range change while amplifying.** With the groups switched by the decoder and VC moved by fg_vcbuf through the string, a step from code 9 to 12 or 20 to 23 under a 1 MHz tone put the gain 3.9 and 3.5 dB off its final value and the output common mode 313 and 409 mV off, for about 0.3 us (`range_step`, schematics, tt). The new group's units turn on at the old range's VC, which lies higher for the top of a range, so the branch current jumps until fg_vcbuf has slewed VC to the new tap. The gain is within 0.1 dB after 0.32 and 0.34 us, inside the 0.5 us row. Not fixed: a second VC node, settled at the new tap before the groups move over to it in one switch event, needs a second tap tree and hold capacitor in fg_dac.

**Decoder steps judged against the code instead of its tap.** With the taps in string order, the first sign-off run of the three ranges counted 72 failed steps in `decoder_block` at every corner, because its reader still expected TAP to equal the code. Fix: the reader takes each code's tap from rtl/fg_range_map.sv, and the same waveforms then give no failure, no far range and 5.2 to 6.5 ns of settling.

**Decoder fault read as a bench that did not run.** The planted short delay line made `make decoder` stop with an error once it counted failures, so signoff took the bench as not run and the fault as not caught. Its patch also no longer applied cleanly after the tap table moved into its own module. Fix: signoff runs `make decoder_figures`, which fails only when the bench cannot run and prints the failure count, and the patch was made again against the present RTL.

**Power-down current with the decoder on transistors.** In one sign-off run the `pd` deck, with the decoder on transistors in both of its channels, read 0.25 uA at ff and 0.04 uA at tt but 37 uA at ss and 85 C on both channels, which fails the 5 uA limit, where an earlier run of the same circuit had passed at ss. The cause is the off hvt PMOS (W 0.42 um, L 0.5 um) in each of the decoder's 60 dlygate4sd3_1 cells, which conducts in the kit's ss model, whose parameters for that size fail ngspice's model check, which sign-off turns off. `pd` takes the decoder's settled table again, and its leakage stays an open item in signoff/pending.

## Make targets

**`make sim CORNER=ss TEMP=0` stopped in iverilog on a fresh clone.** Make puts the variables given on its command line into every recipe's environment, and iverilog takes TEMP as its folder for temporary files, so the first build of the sequencer failed. CI never met it, because it built the sequencer with no TEMP given. Fix: the Makefile unexports its own variables (PYTHON, CONFIG, CORNER, TEMP, AT) and clears MAKEOVERRIDES, so they reach `signoff sim` as arguments and neither a tool's environment nor the flow's make. CI now runs the README's set-up commands exactly as printed, first, on the clean checkout.

**CI over 30 minutes.** With the range and rejection benches, CI took 2127 to 2310 s on this machine (1796 s where it landed) against its aim of 30 minutes. Three causes were found in the run folders. The `ac` and `offset` decks set each of their 32 codes with `alterparam` and `reset`, which parse the whole netlist again, and each operating point began with a plain Newton start that fails at every code but 31 and costs as long as the gmin stepping that follows it. The twelve runs of the two edge rows ran all 32 codes and their responses for two figures. The six block configurations ran one after another. Fix: the two decks set the code on the pins with `alter` and go straight to gmin stepping (`.option noopiter`); `ac` sweeps the whole response only at codes 0, 16 and 31 and takes one point at 1 MHz elsewhere; the edge rows read a deck of their own, `ac_edges`, with codes 31 and 0 only; CI runs the block configurations side by side. The figures are those of a fresh start within the solver's tolerance: 0.006 dB of gain and 0.05 mV of output common mode at worst over the 32 codes at tt, ss and ff, and 0.003 mV of offset and 0.0002 dB of gain over the 10 samples. On this machine the three `ac` runs at tt, ss and ff took 82 to 112 s (145 s before), the four edge runs at tt took 23 s together, and the 10 offset samples 111 s on five cores (87 s each before).

**CI over 30 minutes with the three ranges.** The first green `.ci/run` of the three ranges on a clean clone took 2834 s: 464 s for `make sim` at ss, about 90 s for the six block configurations side by side, and 2276 s for the whole channel, whose spec check took 2064 s. The new work adds the decoder's transistor bench (about 13 minutes a corner on one core), 30 samples of `gain_spread`, nine `range_step` runs with the decoder on transistors and six codes in each of the twelve `ac_edges` runs, and fg_core's drawing has grown. signoff starts the benches of the locked rows before any project row, so the project rows list their longest benches first. Not fixed: the decoder's transistor bench could run its steps as separate decks, and `range_step` could share one run among its three steps.

**CI stopped at the README's set-up command.** The first `.ci/run` of the three ranges ended with rc=2 after 485 s, because `make sim CORNER=ss TEMP=0` ended non-zero: signoff sim fails a missed row as it fails a crash, and the gain line is missed at ss (it stands in signoff/pending). Fix: .ci/run prints the status of the set-up command and goes on, and `signoff run` then runs the same benches and judges both a crash and a missed row against signoff/pending. The README says that `make sim` ends non-zero while a row at its corner is missed.

**Sign-off runs beside other work timed out and ran out of memory.** A whole-channel sign-off run started while three other sensitivity and mismatch runs shared the machine (load near 12 on 8 cores) lost `wake` at tt and ss and `testmode` to signoff's 30-minute limit, and one `pd` run to the kernel's memory killer. The sensitivity bench's first decks had grown past 8 GB each (see the last entry of this section). Fix: the sign-off runs that feed the datasheet and CI ran with nothing else on the machine, where `wake` takes a few minutes a corner.

**Decoder on transistors in every whole-circuit deck.** With fg_decoder's synthesised netlist in fg_analog, the `thd` deck at tt took 157 s where the stand-in gates took 29 s, and one operating point of the `ac` deck about 4.5 s where it took 0.8 s (schematics, one core). The decoder's 183 cells hold about 1,300 transistors, and the kit's device model gives each about five equations, so the circuit grew from 2,598 to 9,716 equations. The KLU solver brought the `thd` deck only to 113 s, and node hints for the decoder's nets made its operating point slower. The decoder's table alone, synthesised onto 42 kit gates, still took 44 s, and a sign-off run with it took over 40 minutes on a loaded machine before its first wave of decks ended. Fix: decks that hold the code for the whole run take build/fg_analog_held.spice, with the decoder's settled outputs as ideal sources written from the RTL table (as fast as the three stand-in gates, and the same THD to 0.001 dB), and `range_step` and `pd` keep the decoder on transistors.

**Sensitivity bench over signoff's time limit.** The first `spread` run moved 140 devices and measured codes 31, 16 and 0 after each move, two operating points a code. With the other benches of the machine running, it had reached 116 devices when signoff ended it at its 30-minute limit for a command bench. Fix: codes 31 and 0 only, the two that the design's question needs, which takes about 9 minutes on one core.

**Sensitivity bench stopped on the grouped M1 and then out of memory.** With M1 in gate groups, `make spread` stopped at once, because its check looked for the old XM1P and its cell list lacked the gates of the settled tap table. The bench moves 211 devices, now also reads the common-mode transfer at code 0, and took about 10 s a device on a busy machine, so one deck would pass signoff's 30-minute limit. Fix: the check looks for XM1P1A, and the devices are shared among three decks that run side by side. In the first run of the three decks one stopped after 42 devices at ngspice's data limit, and the others grew past 8 GB each, because every op and ac plot was kept with every node. Fix: each deck saves only outp, outn and inp_s and destroys its plots after each code, which holds it near 0.43 GB.
