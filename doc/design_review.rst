Design review
=============

The plan was reviewed before design work started, by reading and hand calculation. The plan that
was built is the one fixed after that review. Each finding below names the bench or test that now
covers it. Figures are from simulations of the whole circuit with ``signoff sim`` or ``signoff run``
and name their corner. Since every block is drawn, they simulate the six extracted netlists; the
rows up to F6 were first closed with only fg_core drawn. A second set of cases (S1 to S4) came from a later reading of the plan. The
departures of the first cut from the plan (freqgain design) were reviewed again in the same way, by
hand, which gave C1 and C2. The first cut was then run at more cases than its own benches (F1 to F6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A cross-coupled quad of triode devices subtracts the follower outputs, so at code 31 its gain
       is 13.7 dB at tt against 18 dB.
     - fatal
     - Pseudo-differential pair of follower-over-triode branches. The followers are nfet_01v8_lvt in
       isolated p-wells with the body on the source, W/L 15 times that of M1. Every equation carries
       the follower gain Af (0.67 at code 31, tt).
     - ``ac`` (gain_max) at every corner; ``model`` fits Af per code and holds model_agreement at
       every corner
   * - R2
     - Standard-threshold followers and a noise budget without 1/f noise give 14 to 16 nV/rtHz
       against 12.
     - fatal
     - nfet_01v8_lvt for M1 and M2, PMOS loads at L = 2 um, every term referred through the real
       transconductance.
     - ``noise`` at every corner (8.0 to 9.5 nV/rtHz, extracted core); the ``model`` noise table,
       fitted per device with its own 1/f exponent, beside it in the freqgain datasheet
   * - R3
     - Follower drains add 0.42 pF to each output, so the output pole is 12.7 MHz at ss with high
       resistors.
     - fatal
     - RL = 8 kOhm with the gain taken from the transconductance, and short (L = 0.5 um) lvt
       followers.
     - ``ac`` (bandwidth) at every corner
   * - R4
     - The quad needs 1.52 to 1.75 mW at tt against 1.6 mW.
     - serious
     - Pseudo-differential core of 0.52 mA at code 31.
     - ``power`` at tt
   * - R5
     - An error amplifier with a gain near 1 into the VCP node gives 31 degrees of common-mode phase
       margin.
     - serious
     - A sixth-scale replica branch sets the load current at every code, and fg_cmfb only trims the
       replica diode with a degenerated amplifier. 20 pF of gate capacitance at VMID, which carries
       no differential signal, makes the output common mode the dominant pole.
     - ``cmfb_stb`` at codes 0, 16 and 31, every corner
   * - R6
     - The serial wake chain (bias to 5 %, VC from VSS, common mode) takes 2.3 to 2.5 us, and the
       wake bench never ran code 0.
     - serious
     - Bias start-up to 1 % within 1 us. VC is held on 2.2 pF in power-down and reconnected by a
       timer once the string carries its current. The wake bench releases power-down at codes 0, 16
       and 31 with the driver lag of S2.
     - ``wake`` and ``startup`` at every corner
   * - R7
     - A tester that stops TCLK and then drops TEST_EN leaves a synchronised sequencer in test mode,
       or the next entry misses all strobes.
     - serious
     - Raw TEST_EN low clears the synchroniser and the state machine asynchronously.
     - ``logic`` bench (clock stopped, re-entry, short pulses, reset); ``testmode`` at tt; planted
       fault ``sequencer_short_wait``
   * - R8
     - A bias gate on ATB with 50 pF restarts the bias, and a TSEL change mid-sequence dumps 1.35 V
       onto VS.
     - serious
     - ATB sees a buffered copy through a 35 kOhm resistor, the bias as a mirrored diode, TSEL
       latched at entry, break before make.
     - ``testmode`` with 50 pF on ATB; ``startup`` case with ATB loaded
   * - R9
     - At ss, 1.71 V, 0 C a standard-threshold tap tree is nearly off and puts a low pole in the VC
       buffer loop.
     - serious
     - lvt transmission gates. The tree pole is 11 times the crossover at ss on the code 0 path.
     - ``vcbuf_stb`` at codes 0, 16 and 31, every corner
   * - R10
     - At ff, 85 C the string bottom falls below what a single sink needs, so low codes lose their
       ratio.
     - minor
     - Four group sinks, only the one below the selected group on, each with VDSAT under 0.1 V at ff.
     - ``ac`` over all 32 codes at every corner (gain_monotonic); ``model`` over all 32 codes
       (model_gain_monotonic, planted fault ``dac_taps_swapped``)
   * - R0
     - A string that only rises from VS leaves M1 above the edge of triode at code 0, so code 0 can
       sit above 0 dB.
     - serious
     - VC is a string node above every tap, and the taps follow the measured gain law of the core,
       from -5 dB at code 0 in 0.8 dB steps.
     - ``ac`` (gain_min) at every corner
   * - S1
     - An error amplifier with a gain of 0.25 cannot cover the branch current from code 0 to code 31,
       so the outputs rail at low codes.
     - serious
     - The replica branch covers the code range, and the trim needs only the mismatch. The output
       common mode is reported at every code.
     - ``ac`` (vocm_error_mv) at every corner
   * - S2
     - The wake bench drove the input common mode from an ideal copy of VCMI, hiding the driver's
       settling.
     - serious
     - The bench driver follows VCMI through a 20 ns lag, and VCMI carries 2 pF. Both are interface
       limits in the datasheet.
     - every whole-circuit bench, ``wake`` in particular
   * - S3
     - With VCP as the dominant pole the common-mode margin falls at low codes, while a bench at
       code 31 still passes.
     - serious
     - The output common mode is the dominant pole, and cmfb_stb runs three codes.
     - ``cmfb_stb`` at codes 0, 16 and 31
   * - S4
     - Followers with their bodies on their own sources cannot share one p-well, so a common-centroid
       row of M2 devices shorts the two sources.
     - serious
     - Each follower and each replica gets its own isolated p-well, placed symmetrically, and only the
       M1 devices are interdigitated. layout/fg_core.py draws four pockets in one deep n-well,
       split by n-well walls.
     - signoff/fg_core.toml: DRC, LVS and ``core`` row; planted fault ``core_follower_wells``
   * - C1
     - At ff, 85 C and 1.71 V with low resistors, the PMOS loads need up to 0.67 V of overdrive at
       code 31, and the output common mode 0.13 V above VDD/2 leaves them near triode at the
       positive peak, so THD could reach -38 dBc.
     - serious
     - Found true (F1): the loads were near triode there. Loads of 120/2, a replica that tracks the
       branch and an lvt trim amplifier hold the output common mode within 41 mV, and THD at ff
       is -59 dBc.
     - ``gain_max_edges`` (vdd 1.71 V at every corner); ``thd`` at every corner; ``make crossings``
   * - C2
     - In power-down the load replica is a DC path from VCP to VSS that only the input common mode
       turns off, about 25 uA with the input held at its working point.
     - minor
     - fg_core takes PD, and a switch in series with the replica follower opens the branch in
       power-down. The supply current in power-down is 0.04 uA at ff, 85 C with the input common
       mode held at 0.6 V.
     - ``pd`` at every corner, with a second circuit whose input common mode is held
   * - F1
     - At ff, 1.71 V, 85 C with low resistors, maximum gain was 17.39 dB and the output common mode
       127 mV above VDD/2. The PMOS loads had a VDSAT of 0.65 V with 0.73 V across them, so they
       shunted RL with 59 uS.
     - fatal
     - Loads of 120/2, the branch 20 % wider and RL 7.2 kOhm. M1 in 1.6 um fingers with M1R one of
       them, so the replica tracks the branch within 2.5 %. An lvt trim pair with lvt 4/1 mirror
       diodes. Maximum gain is now 19.46 dB at worst (ff, 1.71 V, driver 25 mV low), output common
       mode within 41 mV. The integrating trim was not needed.
     - ``gain_max_edges`` at vdd 1.71 and 1.89 V, every corner; ``output_common_mode`` at every
       corner
   * - F2
     - With the driver's common mode 50 mV above VCMI, code 0 rose from -5.0 to -1.5 dB at tt, and at
       ff code 31 fell below 18 dB. 50 mV below, code 0 had no operating point.
     - serious
     - The driver may be off VCMI by at most 25 mV (README interface table). The sensitivity comes
       from the follower source sitting only 0.1 V above VSS and was not reduced. Code 0 moved to
       3.8 mV above VS. At the window edges gain_min is -1.35 dB at worst and gain_max 19.46 dB,
       and every code has an operating point.
     - ``gain_max_edges`` and ``gain_min_edges`` (cm_offset -25 and +25 mV at both supply edges),
       every corner
   * - F3
     - A supply ramp with PD low and code 31 stopped at 0.17 us on a tiny time step, so no run showed
       the chip reaching its working state by itself.
     - serious
     - The cause was the p-well diode model of the core (Design failures), not the circuit. With the
       junctions as Magic extracts them, a 10 us ramp without hints ends within 0.0013 dB of the
       ``ac`` gain at every corner.
     - project row ``powerup_gain`` at every corner
   * - F4
     - The two test-bus buffers of fg_testmux are feedback amplifiers whose stability was not shown.
     - serious
     - Each buffer is a subcircuit of its own, probed with a Tian probe at six inputs with 50 pF on
       ATB. The margin is 104.8 degrees at worst (tt), because 35 kOhm and 50 pF act as a lead.
     - locked row ``test_buffer_phase_margin`` at every corner
   * - F5
     - The pw2dn p-well diode moved the code-0 gain by 4 dB for an unknown reason.
     - serious
     - Found: ngspice's pw2dn model at area 180 takes 6.7 uA at its anode that never leaves at its
       cathode (ff, 85 C), which adds current to the follower. Magic extracts the junction as area
       capacitance only, so the schematic carries no diode and the extracted core carries the
       capacitance.
     - Design failures; every extracted row at every corner
   * - F6
     - The review table named a planted fault ``core_follower_flavour`` that the configuration did not
       plant.
     - minor
     - The table names only faults that signoff/freqgain.toml and signoff/fg_core.toml plant:
       ``cmfb_trim_swapped``, ``dac_taps_swapped``, ``sequencer_short_wait`` and
       ``core_follower_wells``.
     - ``faults`` check of ``signoff run``

The signed-off channel was then run at more cases (W1 to W4), and the plan to draw the other five
blocks was read by one fresh reviewer, from the specification, the plan and the built project, by
reading and hand arithmetic only (D1 to D4). Figures are from the sign-off run of every
configuration with all six blocks drawn and extracted, at the commit named in the freqgain datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - With the code changed from 31 to 0 in power-down, the channel needed 1.2 us at ss to come
       within 0.1 dB of its gain, against 0.6 us with the code held, and no row held that case.
     - serious
     - A row at every corner, held to the specification's 2 us. VC keeps the old code until the
       release timer closes the hold switch, then moves through fg_vcbuf (freqgain design). It takes
       1.4 us at ss and 0.6 us at ff with every block extracted.
     - project row ``wake_code_change`` (``wake_change`` bench, 31 to 0 and 0 to 31), every corner
   * - W2
     - Over 10 mismatch samples at tt the output common mode reached 125 mV from VDD/2 in one sample,
       against the 100 mV of ``output_common_mode``.
     - serious
     - Found: the single-finger replica M1R has a threshold offset against M1 that is a large share
       of M1's overdrive at the low codes, and the 3 uA trim of fg_cmfb ran close to its end. The
       replica is a stack of four M1 fingers, and the trim has 6 uA tails, 36 kOhm and larger
       devices. The worst sample is 43.8 mV, and the corners 22.5 mV.
     - project row ``output_common_mode_mismatch`` (``offset`` bench, 32 codes, 10 samples at tt)
   * - W3
     - Over the same samples the gain at code 0 ran from -9.2 to -3.6 dB, because code 0 sits only
       3.8 mV above VS.
     - serious
     - Found: the offset of fg_vcbuf, 7.8 mV standard deviation with its lvt 10/0.5 pair. The pair
       is now 40/1 in eight fingers (3.2 mV) with 3.3 pF of Miller capacitance. The rest comes from
       the threshold mismatch of M1 against M2 in the core. The spread is 1.0, 0.59 and 0.28 dB
       (standard deviation) at codes 0, 16 and 31, stated in the README's table.
     - reported rows ``gain_spread_code0``, ``gain_spread_code16``, ``gain_spread_code31``
       (``offset`` bench, 10 samples at tt); ``vcbuf_stb`` at every corner
   * - W4
     - freqgain/model.py and freqgain/blocks.py imported each other, so the equations could not be
       used without the simulator runner.
     - minor
     - The command bench is ``python3 -m freqgain.blocks bench``, which imports the model; the
       model imports nothing that runs the simulator.
     - ``model`` bench at every corner (``model_agreement``); ``make test``
   * - D1
     - Once fg_testmux is drawn, ``tmux_stb`` reaches into its buffer subcircuits, which one flat
       extracted block no longer has, so the deck stops at every corner.
     - fatal
     - BUFO and FB are ports of fg_testmux, joined in fg_analog, and the Tian probe sits between
       them on the extracted block, with its own capacitor and resistor and 50 pF on ATB. The worst
       margin is 104.2 degrees (tt).
     - locked row ``test_buffer_phase_margin`` in signoff/fg_testmux.toml and signoff/freqgain.toml,
       every corner
   * - D2
     - Once fg_dac and fg_cmfb are drawn, the two planted circuit faults patch schematics that no
       simulation reads, so neither is caught.
     - serious
     - Both faults patch the drawing scripts, with build steps: ``dac_taps_swapped`` swaps the tap
       wires of one first-level selector, ``cmfb_trim_swapped`` the gate wires of the trim pair.
       They fail ``model_gain_monotonic`` and ``output_common_mode``.
     - ``faults`` check of signoff/freqgain.toml (3 of 3 caught); ``dac_taps_swapped`` also fails
       LVS in signoff/fg_dac.toml
   * - D3
     - A block's own row ran its loop through neighbours simulated as schematics without their wire
       estimates, which reads slightly optimistic.
     - minor
     - Every block's configuration lists each neighbour that its bench instantiates, drawn, with its
       layout, fg_core's too.
     - the six block configurations in signoff/
   * - D4
     - The plan stated 1.46 dB of gain margin, the corner figure, where the crossed cases gave less.
     - minor
     - The margin is stated from the runs that gave it: 1.36 dB over the corners (ss, 1.71 V,
       driver 25 mV low, ``gain_max_edges``) and 1.30 dB over the crossed cases (ss at 85 C,
       1.71 V, driver 25 mV low), Crossed cases.
     - ``gain_max_edges`` at every corner; ``make crossings``

The review also checked these cases and found no fault in them. Each is now run as named.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Run that covers it
   * - THD from the square law, about -78 dBc
     - ``thd`` at every corner (transistors) and the model's HD3 table
   * - Sequencer leakage in power-down under 1 uA
     - ``pd`` at 85 C at every corner, with the sequencer synthesised onto sky130_fd_sc_hd and
       simulated on transistors (its share is printed as ``i_logic_ua``); ``pd_flops_cleared``
   * - The 64-cycle wait against the 2 us wake
     - ``logic`` and ``gates`` (wait count), ``testmode`` at tt, ``wake`` at every corner
   * - VC settling between a code step and its strobe
     - ``testmode`` at tt (steps whose output does not rise)
   * - The string's pole inside the fg_vcbuf loop
     - ``vcbuf_stb`` at every corner, on the slowest tree path
   * - CI time
     - the time that ``.ci/run`` prints at each step

The plan of three ranges
------------------------

A fresh reviewer read the plan that splits M1 into three gate groups (freqgain architecture,
section "Next: the gain in three ranges") before any of it was built, and found E1 to E5. The
product now contains the ranges, and each finding names its run in the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - V0 and the follower gain move with the follower current, so taps shared by the three ranges
       give 140 to 160 mV of overdrive in range A instead of 200 mV, and boundary steps of 0.6 to
       2.1 dB.
     - serious
     - One tap per code, set at each range's own current; the model carries V0 and Af per range.
     - ``ac`` over 32 codes at tt, ss and ff (gain_step_smallest, gain_step_largest), and
       ``ac_edges`` at the supply and common-mode edges (gain_line_edges)
   * - E2
     - In range A the follower source sits 0.16 to 0.19 V above VSS and swings with the input, so
       0.5 Vppd at code 0 fails at 0 C with the driver 25 mV low.
     - serious
     - Input limit taken as the smaller of the two edges, a current floor under 50 mV or none, VSN
       as a lever; 0.5 Vppd at tt and 0.3 Vppd at every corner and crossed case.
     - ``range`` at codes 0, 10, 11 and 21 at tt, ss and ff (input_range rows), and the crossed
       cases of ``make crossings``
   * - E3
     - Single small units match to about 7.5 mV, which is 0.24 to 0.35 dB of gain, and code 31
       already spreads 0.23 to 0.28 dB over 10 samples.
     - serious
     - Series-parallel units, 30 samples, and the cause of the code-31 spread found first. It is
       the bias current: the string current copies the constant-gm reference, whose XMN1, XMN2,
       XMP1 and XMP2 give 0.29 of the 0.30 dB predicted at code 31, while fg_vcbuf's offset gives
       0.03 dB (freqgain design, Gain control).
     - cause: ``spread`` at tt on the schematics (``make spread``); the ranges: ``gain_spread``
       over 30 samples at tt (range_gain_sigma rows)
   * - E4
     - A range change while amplifying moves VC by about 310 mV and leaves the gain about 9 dB off
       for about 0.3 us, and an unclocked decoder with 1 ns of pin skew passes through a far range.
     - serious
     - The change made one event or its error bounded and measured; a decoder that cannot pass
       through a far range.
     - ``range_step`` at tt, ss (1.71 V, 0 C) and ff, and ``decoder_block`` and ``make decoder``
       for the far range
   * - E5
     - Eight channels on one fg_bias put about 9.4 pF on PG, which takes ``bias_startup`` to about
       1.5 us and the wake with a code change past 2 us.
     - serious
     - One current to each channel, mirrored locally, PG under 3 pF.
     - belongs to the eight-channel array, not built yet (``startup`` and ``wake_change`` on the
       array at ss)

The three ranges as built
-------------------------

A second fresh reviewer read the built change (the schematics of fg_core, fg_dac and fg_analog, the
range decoder and the designers' own figures) with only the specification and the plan beside it,
and worked each case at its worst corner, by hand and with its own decks on the schematics (the
stand-in range gates of the first cut, not the decoder). It found T1 to T11. Figures in the last
column are from the sign-off run named in the freqgain datasheet unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - A range change while amplifying is not one event. The new group's units turn on at the old
       range's VC, and VC then needs about 0.3 us to move about 0.25 V, so at ss, 0 C the gain
       overshoots by up to 7 dB or dips by up to 10 dB and is within 0.1 dB after 0.4 to 0.45 us (the
       reviewer's decks, 10 MHz tone). In the project's ``range_step`` bench the gain is within 0.1 dB
       after 0.26 to 0.42 us, with errors of 2.2 to 8.2 dB.
     - serious
     - Not fixed. A second VC node, settled at the new tap before the groups move over to it in one
       switch event, needs a second tap tree and hold capacitor in fg_dac. The error is bounded and
       measured instead (Design failures, Gain ranges).
     - ``range_step`` at tt, ss and ff, 9 to 12, 20 to 23 and 23 to 20 with 1 ns of bit skew:
       time to within 0.1 dB (row, at most 0.5 us), peak error and output common-mode excursion
       (reported)
   * - T2
     - The floor's gate switch joined its discharged gates to IBIAS on a change out of range C,
       so the string current fell to about 8 % and was still 38 % low after 50 ns (ss, 0 C, 22 to
       21).
     - moderate
     - The floor's gates stay on IBIAS, and a switch in each drain opens it in range C.
     - ``range_step`` 23 to 20 at every corner
   * - T3
     - With the taps in code order fg_dac's locked row (VC - VS rising with the code) fails by
       design, by about -0.24 V at the two boundaries.
     - serious
     - Taps numbered in string order, so VC - VS rises with fg_dac's tap select, and a table in the
       decoder (rtl/fg_range_map.sv) maps each code to its tap; tests/test_netlists.py checks the
       table against the string.
     - ``dac`` in signoff/fg_dac.toml at tt, ss and ff (dac_monotonic), and the planted
       ``dac_taps_swapped``
   * - T4
     - VCMI steps by 50 mV between ranges B and C, which the driver passes into the gain while its
       common mode follows (up to about 1.2 dB at code 22, ss, 0 C).
     - moderate
     - Not fixed. The benches' driver follows VCMI through its stated 20 ns lag, so the step's
       effect is inside the range-step figures.
     - ``range_step`` 20 to 23 and 23 to 20 (output common-mode excursion and peak error)
   * - T5
     - Code 22, the bottom of range C, has no floor and no lift and the lowest follower source, and
       takes only about 0.3 Vppd for -40 dBc at ss, 0 C with the driver 25 mV low.
     - moderate
     - Not fixed. The floor and the lift could stay on through the lower half of range C.
     - not covered: the ``range`` bench runs codes 0, 10, 11, 21 and 31
   * - T6
     - Boundary steps run 0.51 to 2.06 dB over the corners and edges against 0.5 to 1.2 dB.
     - moderate
     - Not fixed after three sets of taps (Design failures, Gain ranges). The spread of a step over
       the corners is wider than the 0.7 dB window.
     - ``ac`` at tt, ss and ff (gain_step_smallest, gain_step_largest)
   * - T7
     - The gain spread over mismatch misses 0.2 dB, from the constant-gm pair of fg_bias.
     - moderate
     - Attempts recorded in Design failures, Gain ranges.
     - ``gain_spread`` over 30 samples at tt (range_gain_sigma rows)
   * - T8
     - The flow times the decoder's latches against a declared 100 ns clock, so its slack does not
       measure the three tail cells against the table and the latch setup.
     - minor
     - Not fixed. The margin is at least 1 ns by hand, and the transistor bench settles every step.
     - ``decoder_block`` at tt, ss and ff (steps and settling), not a timing check
   * - T9
     - The decoder's leakage is not in the power-down figure.
     - minor
     - Not fixed. On transistors it draws 37 uA at ss, 85 C, against 5 uA, from the delay cells'
       off hvt PMOS in the kit's ss model.
     - not covered (signoff/pending)
   * - T10
     - The stand-in range gates of the first cut pass through far ranges on multi-bit changes.
     - minor
     - fg_analog holds the decoder. Decks that hold the code take its settled table alone; where
       they change the code (``func``, ``testmode``, ``wake_change``) the table may pass through a far
       range for a few nanoseconds, which only makes them harsher.
     - ``decoder_block`` and ``range_step`` with the decoder on transistors
   * - T11
     - The floor's noise about doubles M1's noise power at code 0.
     - minor
     - Not fixed; noise is judged at code 31, where the floor is off.
     - not covered: ``noise`` runs code 31 only
