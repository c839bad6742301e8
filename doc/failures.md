# Design failures

Each entry is a failure met while building arkgap, with its cause and the fix or its state.

## Trim pins read the wrong code

The first whole-circuit run gave 1.229 V at the reset code. The bench drove trim3 at 1.6 V and trim0 at 12.8 V, so the ladder sat at code 73 and the level shifters saw far more than their supply. Braces inside an ngspice B source do not evaluate `floor()` as a parameter expression does. The fix gives each trim bit a `.param` of its own, which the B source multiplies by the logic supply. The reset code then gives 1.20025 V at typical.

## Whole-circuit operating point with an ideal bias source

With an ideal 1 uA source standing in for ptat_gen, the operating point of the whole circuit failed (gmin and source stepping, then the transient operating point) after 2 to 4 minutes. The real PMOS mirror output converges in about 5 s. Benches therefore run the whole circuit as built and never replace a block by an ideal source.

## Error amplifier input pair with its body on VDDA

With the input pair's body on VDDA, the supply rejection at 10 kHz fell to 36 dB in the block run, because the large gate-to-body capacitance couples VDDA into nodes A and B unequally. The body is tied to the pair's common source, which gave 63 dB in the block run.

## Start-up overshoot

From a 10 us supply ramp, vref rose to 1.5 to 3.4 V for 5 to 10 us before it settled (worst at ss, -40 C, 3.6 V), although it settled to 0.1% within 50 us. The bias node of the error amplifier carries about 9 pF of gate load from its long devices and charges only from the 1 uA PTAT bias, so the tail and the load mirror stay off for about 10 us. The start-up circuit releases during the ramp with the output device driven harder than its final state, and the core's 40 kohm incremental load turns 1.5 uA of excess current into 60 mV. Tried so far: a larger bias current while start-up is active (2.1 to 2.6 V peak), a weaker pull-down (2.16 V), and a replica clamp on the output device (1.36 V, but it never released at ff, 105 C, 2.5 V). A fourth attempt fed vref from a small PMOS while start-up was active and left pg alone: the peak fell to 1.21 V, but the amplifier then had to slew pg down by about 1 V through the 15 pF compensation capacitor from a small input error, and vref settled only after 74 us at ss, -40 C, 3.6 V. The fifth, now built, keeps that feed and holds pg at a diode-connected replica of the output device (11/2 um, biased at 1.5 to 4 uA) while start-up is active, so the output device starts near its final current, and adds hysteresis to the detector. A replica of 16/2 um locked up at ff, 105 C, 2.5 V with vref hovering at the trip point, because the replica held pg whenever the detector was active; 11/2 um and 8/2 um did not. In a scratch run of the whole circuit the peak is 1.205 to 1.36 V (worst at ss, -40 C, 3.6 V) and vref settles in 26 to 38 us. The row startup_overshoot (1.26 V) stays open at ss, -40 C, 3.6 V.

The smaller power-up capacitor (40 fF, so the supply ramp no longer holds det high) brought the peak on the extracted core to 1.208 V at ss, -40 C, at both 2.5 and 3.6 V, and to 1.208 to 1.211 V at ff, 105 C, within the 1.26 V row. Two bias kicks for the amplifier were then tried, each a PMOS from vdda into the amplifier's bias input with its gate on detb. A 1/10 um device (about 10 uA) charged the bias node during the ramp but overbiased it, and its decay over 5 us after the release gave 1.276 V at ss, -40 C, 3.6 V. A 0.5/40 um device (about 1 uA) gave 1.214 V with the detector toggling four times, and no gain at ff, 105 C, 2.5 V, where the PTAT generator's own start sets the 38 us. Neither is kept.

## Supply-dip overshoot

A 20 us dip of VDDA to 1.6 V at ff, 105 C, 2.5 V left vref at 1.38 V during the dip and 1.42 V after the return (1.26 V allowed). At 1.6 V the amplifier's folded cascode has no headroom: its load side starves, the cascode of the folding branch holds pg at its bottom (about 0.75 V), and the output device runs the core above its balance; the return lifts pg with VDDA through the compensation capacitor, so the excess drive lasts until the amplifier slews pg. The start-up circuit now also stays active while VDDA is less than about a PMOS threshold above vref (MPOK against a weak pull-down, in series with the vref sense), so pg is held at the output device's replica during the dip and released near its final value. The same dip then peaks at 1.214 V after the return and settles in 8.7 us.

## Supply rejection through the ladder switches

The whole circuit gave 40.0 dB at 10 kHz at slow_cold, although the amplifier alone gave 63 dB. Supplying each cell from its own source showed the path: the conducting ladder switches have their gates at VDDA and couple its ripple into node B (about 11.8 kohm) much more than the dummy pair couples into node A (about 4.6 kohm), and the loop turns the difference into an error that rises 20 dB a decade. The bias ripple from ptat_gen, first suspected, gave only -74 dB at vref. An RC filter on the decoder supply reached 55 to 57 dB but lost the operating point at slow_cold through its 16 Mohm node. The fix is a balancing capacitor on node A, four switch NMOS with their gates on VDDA, which gives 63 to 66 dB at the three corners. It cancels two couplings, so in layout it must sit beside the switches.

## Tester load on the analog test pin

A 1 Mohm tester load draws a third of the 1 uA PTAT current, so ATEST read 0.33 V instead of 0.49 V and lost the resistor's temperature tracking. The pin is meant for a voltmeter of at least 10 Mohm, which the benches now use, and the datasheet says so.

## Curvature current turns on late

The rectifier bias that sends mismatch residue to zero delays I_COMP until I_PL reaches about I_REF/50, so I_COMP starts near 78 C while I_PL breaks at 61 C. The correction at 105 C (1.84 mV at typical) is within the planned 1.5 to 2.5 mV, so the breakpoint was left as built.

## PTAT current spread

Over 20 mismatch samples, I_PTAT of ptat_gen spreads by 2.34% (one sigma) against the 1.8% planned. The 8 : 64 npn pair alone gives 1.6%, and the PMOS mirrors add 0.77%. Longer mirrors matched better but slowed the loop so that start-up missed 1% at 50 us. A 16 : 128 pair is the remaining fix.

## Operating points that would not converge

With `reltol=1e-4` for every analysis, the operating point of the whole circuit failed at some resistor choices (gmin and source stepping, then the transient operating point) while a neighbouring choice converged. With the default reltol the same circuits converge, and the output differs by less than 1 uV where both converge. The tighter reltol is now kept for the transient benches only, and the operating-point benches start from a guess of the main nodes (`benches/guess.spice`). The guess file is kept apart from the fixture, because the loop bench places the reference under another hierarchy, where the guessed node names do not exist and ngspice stops on them.

## Uncompensated tilt of the first core

The first core (Rb of 54 units, R2a of 20) gave 1.2003 V at the reset code but 20 ppm/C, with its peak near 55 C, so the curvature current added to an already rising hot end. A scan of the divider and branch ratio on the whole circuit moved the peak of the uncorrected curve to about 20 C (Rb of 52 units and a quarter unit more in R2a), which gave 5.9 ppm/C after trim at typical and 7.2 ppm/C at slow_cold.

## A second stable state at 0.5 V

The first start-up circuit was a latch, set at power-up and released for good once vref passed about 0.9 V, so it drew no current afterwards. A temperature sweep at fast_hot then settled from -30 to 50 C in a state with vref at about 0.5 V and a large rectified current, which is a valid operating point of that circuit: once the latch has released, nothing starts the reference again. The start-up circuit is now level-sensitive. A sense device of 0.5/20 um against four long PMOS pull-ups trips at 0.64 to 1.01 V over the corners, above the wrong state and below the lowest trimmed output, and it draws 34 to 107 nA once released.

## Trim sweep as one DC sweep

A DC sweep of the trim code did not converge past the first step, because each code change flips latches in the level shifters. The sweep takes a fresh operating point at each code instead, which costs about 6 s a code. With the guess following the code (see Operating points that needed gmin stepping), a code costs about 4.5 s including the reset, none by gmin stepping at ff, 27 C.

## Operating points that fail at single temperatures

Temperature sweeps of the whole circuit as one DC sweep stalled for over ten minutes at fast_hot, and sweeps made of one operating point per temperature lost two or three points of thirty, each after minutes of gmin and source stepping. Every temperature sweep now retries the points that failed, first from the short guess of a few nodes and then from a full guess of every node at the typical operating point (`benches/guess_full.spice`, written by `scripts/guess.tcl`). A point that neither guess brings to convergence fails the bench. The full guess alone was worse at ss and -40 C, which is why it is the second choice and not the first.

## Late logic supply with mismatch

In the CI run of commit 165e59a, 8 of the 20 mismatch samples of the late-VDDD start-up (tt, 2.5 V, logic supply 20 us late) stopped with 'timestep too small' at about 7 us, at the core's npn pair, while the corner runs and the other 12 samples settled in 35 to 37 us. The cause was the level shifters' VDDD-absent detector, which did not hold the default code during the VDDA ramp: vddd_low started at 0 V with only its 0.3/200 um pull-up, so force stayed off and the eight latches, which have no pull-down while VDDD is 0, sat between the rails until all eight detectors tripped together at about 7 us (VDDA near 1.77 V) and forced latches, decoders and ladder switches in one step while the core was starting, where Newton failed at the npn pair. The 150 fF capacitors added in commit 2c13ccd (vddd_low to VDDA, vddd_ok to ground) hold the default from the start of the ramp, and all 20 samples now settle in 35.5 to 36.8 us. Taking the two capacitors out of the current circuit brings the failure back in 4 of the 20 samples, at 7.06 to 7.08 us at the same npn.

## Nodes that float at cold

At slow_cold the whole-circuit operating point went through dynamic gmin stepping from the short guess (28 CPU-s), and with gmin and source stepping switched off it fell into the transient operating point for 1.7 CPU-minutes. Solving with `rshunt` at 1e12 and at 1e16 ohm and comparing every node showed 48 nodes that moved by more than 1 mV, so nothing but a shunt defined them: the internal nodes of the ladder decoders' three- and four-input NAND stacks (a node between two off devices), comp_sub's output ipl and the squarer's og and dlim below the breakpoint (diode-connected devices at zero current), and the start-up replica node x once released. The decoders are now two-input gates behind three predecoders, with a pull-up on each stack node while the lower device is off, since a deeper stack still left nodes at a weak NMOS high. The squarer has bleeds of about 2 nA on ipl and og and a 2 nA feed into dlim from above, so vtop never carries it, and the start-up pulls x to vdda once released. After the fix no node moves by more than 1 mV between the two shunts.

## Operating points that needed gmin stepping

With every node defined, Newton alone still fails from the short guess at every corner, and even from a full guess of every node printed to seven digits it converges at some temperatures and not at others (at tt: -40, 0, 15 and 40 C converge, 27, 60, 80 and 105 C do not). A DC temperature sweep fails at its second point even with 0.2 K steps, with the transient fallback reporting trouble at the core's npn QA1, and KLU refuses the nodesets. Two findings point at the devices rather than at the circuit: the kit's OSDI resistor and MOS models report node voltages beyond their vmax during the Newton steps (they have no junction limiting), and with the 28 dummy npn13G2 of the array left out, Newton converges from the full guess at 27, 60 and 80 C where it failed with them. A dummy with every terminal on vss carries no current, so the dummies are electrically idle, but they are kept in the schematic and the layout, as drawn. Every sweep therefore still lets ngspice step gmin where Newton fails, and now prints, for each run, how many operating points needed it, and the CPU-seconds of each point.

Cause and fix, found by solving one op at a time with the fallbacks reported:

- **Dummy npn13G2.** A one-transistor deck shows it: an npn13G2 with every terminal on one node needs gmin stepping, and so does one with its base-emitter junction reverse-biased; one that conducts does not. Setting the model's reverse Early voltage (VER = 5.3 V) to zero in a scratch copy of the model makes the lone dummy converge by Newton, so the kit's VBIC model loses Newton wherever a base-emitter junction sits at or below zero. The 28 dummies of the array carried the transient fallback, with its 'singular matrix' at a dummy's emitter. LVS drops shorted dummies, so the schematic and the extracted netlist of the whole circuit (scripts/selft0.tcl) now leave them out; the layout keeps them. From the full guess at 27 C, tt then converged by Newton in 2.8 s, where it had fallen into the transient operating point.
- **The squarer's dlim node.** Between 79 and 80 C at tt, dlim fell from 3.2 V to 0.31 V in one step: below the breakpoint only its 2 nA feed held it, through about 100 Gohm, and a DC temperature sweep needed gmin stepping there even with 1 C steps. Two diodes from dlim to ground (1/20 um each) now take the feed while the output is off and hold dlim near 1.1 V; they are off at the 0.3 V of a working output, so vtop never carries their current. A DC temperature sweep in 1 C steps from 27 C then reaches -40 and 105 C at all three corners by Newton alone.
- **A guess for one corner and one code.** A guess of every node at tt, 27 C and code 64 left Newton short at other corners (101 CPU-s of gmin stepping at slow_cold, -40 C) and at other codes, where the level-shifter latches and decoders sit the other way (8.9 s of gmin stepping for code 65 at tt). With the node voltages of the right corner and code as the guess, Newton converges in 1.5 to 3.7 s. scripts/guess.tcl now writes every net as a line in temperature for each corner, picked by the logic supply that marks the corner, plus a straight line in the code, and every logic node as a mask over the bits of the code. Decks that change the code or the supply do it by alterparam and reset, and decks that solve away from 27 C set the guess's temperature from $temp.

The main job went from 13 minutes to 38 s (1.15 CPU-s a point at most, no point stepped), and line, psrr and loop_core at slow_cold now converge by Newton in 12 to 27 s a run. Still open: single operating points at ff, 105 C need dynamic gmin stepping (13 CPU-s) even from the exact solution as guess, with ngspice reporting a NaN on vdda during the stepping, which fits the same VBIC behaviour; and at ff the guess's straight line in the code misses codes near 0 and 127 by enough to need gmin stepping at 105 C. The sweeps report such points.

A later search (commit 2286d83, the psrr deck of fast_hot with the fallbacks off) narrowed the open case without finding it. Newton fails from the guess at 75, 95 and 105 C and with the tt models at 105 C too, but converges at ff, 27 C in 7 s, so it follows temperature, not process. It fails just the same with the start-up circuit, the test multiplexer, the level shifters, the curvature blocks or iref_gen taken out, with the amplifier's shorted dummies left out, with each drawn cell as its schematic, with 1 Gohm on every decoder stack node and with KLU; and it fails with every node set to the solution that gmin stepping finds. Without gmin stepping ngspice falls into its transient operating point, which ends at vref 1.92 V, a point that is not a solution (Newton from it fails too, and lands at 1.19 V). With ptat_gen replaced by ideal current sources (and the blocks it feeds taken out), the rest of the circuit converges by Newton at ff, 105 C in 3 s, and ptat_gen alone, loaded by resistors, fails the same way even from its own solution as nodesets, with 3,000 iterations, with looser tolerances, and with its start-up devices, its output mirrors, its cascode bias or its rppd taken out or made ideal. So the cause is inside the PTAT loop or its devices' models at those conditions; it is not found yet. The benches keep gmin stepping there and report it.

## Trim codes by operating points at sf

At sf and 2.5 V, the crossings' first trim-code check took an operating point at each code from the starting guess, and codes 7 and 63 failed through gmin stepping, source stepping and the transient operating point. The crossing bench now steps the code within one transient, which also exercises the level shifters as on the chip; code 0 returns to within 0.02 mV after code 127.

## Supply rejection at the fast, hot, low-supply crossing

At ff, 105 C and VDDA 2.5 V (the fast corner at the low supply end) the schematic gave 37.5 dB at 10 kHz and 37.8 dB at 1 kHz against 40 dB, so the path is at DC. The error amplifier's load mirror (4/40 um hv PMOS) needs 1.41 V of source-gate voltage there, which leaves the diode-side NMOS cascode 0.07 V; the folding node f1 then follows VDDA at -8 dB and the DC gain falls from 86 to 73.5 dB. Scratch runs with the mirror at 8/40 um gave 64.0 dB and at 12/40 um 64.6 dB; a lower cascode bias alone gave 47.6 dB. The mirror is now 8/40 um, which gives 61.5 dB there on the extracted core, and the row psrr_supply_ends holds supply rejection at both supply ends of every corner.

## Temperature sweep into the detector's balance

At ff, 105 C on the extracted core, the trim bench's DC temperature sweep in 1 C steps needed gmin stepping at 79 C, where the curvature chain turns on within about 2 K, and the stepping landed on a second solution: vref at 0.69 V with the start-up detector's output at 1.49 V, halfway up, where its inverter and hysteresis hold it. That is the unstable balance of a comparator with hysteresis, which a DC solver can find but a circuit does not stay in; the result was 3107 ppm/C. The sweep up from 27 C now takes 0.5 C steps, which crosses the turn-on by Newton alone (largest step between points 25 uV), and the trim bench at ff gives 7.26 ppm/C.

In the trim bench at slow_cold (ss models, 2.5 V) swept up to 105 C, the 0.5 C step still needs gmin stepping once, between 80.5 and 82 C where the chain turns on there (scratch runs of the trim bench's deck, 2026-12-25); 0.05 C and 0.25 C steps cross it by Newton alone, and raising itl2 to 400 at 0.5 C did not. In the CI run of commit 0537a60 with 0.25 C steps up, that point crossed, but the main job's sweep at tt then needed gmin stepping once where it had needed none, its points going up took 4.9 CPU-s each against 2.7, and CI took 33 minutes. The step is back at 0.5 C, and the slow_cold point stays open (newton_ops). Since the sweeps run down from 105 C in 1 C steps (see Planted comp_sub fault without an operating point), the trim bench at slow_cold needs no gmin stepping: 6.679 ppm/C against 6.679 before (signoff sim of the trim bench at slow_cold on the benches of commit 8f52e05).

## Start-up pull-up nodes below ground

In the late-VDDD start-up runs, the nodes between the start-up's four long series pull-ups (pu1 to pu3) swing to about -8 V between 2 and 10 us of the supply ramp: the channel charge of the 100 um devices lands on nodes with almost no capacitance. No run failed from it (40 mismatch samples) and the detector's output is right. The nodes carry only p+ diffusions in the n-well on VDDA, so nothing clamps them; whether a drawn node, with its wiring capacitance, swings as far was not simulated.

## Supply rejection of the drawn error amplifier

On the extracted core the supply rejection at 10 kHz at slow_cold was 49.2 dB, against 61.0 dB with the amplifier as a schematic. The wiring capacitances from the folding nodes to the inputs (f1 to inp 14.7 fF, f2 to inn 13.8 fF), first suspected, are not the path: taking them out of the extracted netlist moved the figure by 0.01 dB, and so did every capacitor on inp and inn. A test current injected at each node of the amplifier in turn gave the transfer to vref, and with the ripple of each node it gave each capacitor's share. The load mirror's diode side (x, pm, a1 and RP) reaches vref with the sign opposite to its output side (pg, a2), and both sides follow VDDA, so any wiring from one side to a quiet net (vss, cs, vref, the bias) draws a supply-following current that the mirror does not see on the other side. pm and x ran about 270 um each beside the vss track in the channel under RP, a1 ran beside cs, and f2 ran beside pb and the x column, while f1 did not. RP now sits beside the cascodes, the a1 track runs beside pb, cs lies between the folding nodes and the pb track, and the f1 and f2 columns stand between quiet columns: the capacitors' share fell from -52 to -67 dB, and the extracted core gives 57.8 dB at slow_cold, against 60.8 dB on the schematic.

## Drawn resistor chains at ff, 105 C

With the drawn error amplifier, no operating point at ff, 105 C and 3.6 V was found at all: Newton, gmin stepping, source stepping and the transient operating point failed in turn, with 'singular matrix' at inner nets of RN and RP, which Magic extracts as chains of 16 rppd segments of 24.31 um; psrr ran into its 30-minute limit. The same netlist with each chain as one rppd of the summed length converged, and a 16-segment chain alone converges, so the chains' inner nets, which have no guess, break the whole circuit's operating point there. Nodesets on the inner nets, spaced along each chain, did not help, and they stop every schematic run, where those nets do not exist. error_amp now enters the whole circuit through scripts/chains.tcl, which merges each chain into one device as LVS does and moves each inner net's wiring capacitance to the nearer chain end; psrr, line and loop_core at fast_hot then finish in 1.5 to 3 minutes, their operating points still by dynamic gmin stepping (see Operating points that needed gmin stepping).

The cause of the open case (scratch decks of the schematic and the benches of the drawn core, 2026-12-25, not kept) is the kit's npn13G2 together with the way ngspice starts it. ngspice starts the inner collector, base and emitter nodes of each npn from its own junction state, not from the guess, so a nodeset holds the terminal of a diode-connected npn while its inner nodes start far from it, and from there the kit's VBIC model loses Newton:

- A lone diode-connected npn13G2 held by a voltage source, tt models, fallbacks off: Newton fails at 0.2 V and below at 27 C, and at 0.6, 0.5, 0.3, 0.1 V and below at 105 C, and the transient operating point then returns a point that is not a solution (325 uA through the source at 0 V). With VER set to zero in a scratch copy of the model, it converges at every one of those biases but 0.1 V at 105 C; FC, AJE, AJC, VEF, IKF, NF, GAMM, QCO, AVC1 or the parasitic currents set apart did not help.
- ptat_gen alone at ff, 105 C: a nodeset on xa anywhere from 0.460 to 0.4626 V (the solution is 0.4626 V) left Newton short, one at 0.45, 0.465 or 0.50 V did not, and with no nodeset on its npn nodes the block converged by Newton to the point that gmin stepping finds.
- ngspice's copynodesets option starts each device's inner nodes at the guess of its terminals. With it, ptat_gen alone converges from its full guess at ff and at tt, 105 C, and the whole circuit from the written guess converged by Newton at 16 of 18 test points (the three corners at 27 C and at their ends of the range, codes 0, 64 and 127, supply 2.5 and 3.6 V), against 10 of 18 without it; every point of ff at 75 C and above had failed before. Leaving the PTAT loop's npn nodes out of the guess instead also reached 16 of 18, but not tt at 105 C, which copynodesets reaches; leaving out the core's npn nodes as well broke three points at 27 C.

Fix: the written guess sets copynodesets. psrr at fast_hot went from 3 min 36 s with two gmin steppings to 38 s by Newton alone, and line, loop_core, output, supply, testmode and trim_sweep at fast_hot, and line at every corner, now run without gmin stepping. The two points still short were both at 2.5 V straight from a guess written for a higher supply (tt, code 0; ff, 105 C, code 127), and the line bench hit them; it now takes the top end from the guess and reaches 2.5 V by a DC sweep down from 3.6 V at tt and ff, while at ss, where the corner's own supply is 2.5 V, both ends are operating points from the guess (a sweep's first point there needed gmin stepping, though the same operating point did not). Single operating points at tt, 80 C, which no bench takes, still fail Newton from the guess.

The model bench's block runs of the trim ladder, and of the error amplifier at the other supply, needed gmin stepping at their first point: the ladder started with no guess for its decoders, and the amplifier took the guess of the corner's supply. Both now take the whole circuit's guess of their nets, written for the run's supply, and no block run of the model bench steps in the CI run of commit bb16a11; its whole-circuit sweep at slow_cold still steps once (below).

What the CI run of commit bb16a11 still shows, by ngspice's notes in every run folder: whole-circuit operating points by gmin stepping in psrr at tt, 2.5 V (two: the operating point straight from a guess written for 3.3 V, and the AC run's), comp at tt and fast_hot, loop_iref at slow_cold, the model bench's whole-circuit sweep at slow_cold, the trim bench's sweep at slow_cold and its mismatch sample 9 at code 72 (one each); the block benches of error_amp (gain, every corner) and npn_array (dvbe, tt and fast_hot), which start from no guess, need it too. The CI run of commit 0537a60 stepped comp at slow_cold instead of tt and fast_hot, so which points fall short moves with small changes. These stay open (newton_ops).

Once the guess set copynodesets, the whole circuit converged with the chains as drawn: psrr at fast_hot in 38 s and the trim bench at fast_hot without gmin stepping (scratch runs, 2026-12-25). The merge had also dropped 30 of each chain's 32 contact heads, 197.7 kohm simulated against 199.8 kohm drawn. scripts/chains.tcl is gone, and error_amp enters every bench through signoff's own extraction, each chain as its 16 drawn segments.

## Start-up overshoot back after the amplifier's fix

In the CI run of commit 4fe48a2 the start-up peak was 1.387 V at ss, -40 C, 2.5 V and 1.266 V at tt, 3.6 V against 1.26 V, where the same benches gave 1.208 to 1.211 V before the error amplifier's load mirror went from 4/40 to 8/40 um and its wiring was rerouted (the mend was checked only at ss, -40 C, 3.6 V: 1.211 V). Node records of the whole circuit at ss, -40 C, 2.5 V showed the cause: ptat_gen sends the amplifier's 1 uA bias only once the supply ramp has ended, the bias node then took about 7 us to reach 0.94 V of its final 1.25 V, and when the start-up circuit released pg at 17.5 us the load mirror's gate (pm) was still at 2.25 V, so the mirror was off and nothing opposed the cascode's pull-down of pg: vref ran to 1.387 V before the mirror woke at 24 us. The wider mirror only moved that race. The start-up circuit now feeds 0.26 to 0.47 uA (the lone device at ss, -40 C, 2.5 V and ff, 105 C, 3.6 V) into the amplifier's bias while it is active (MPBS, 0.5/100 um, gated like MPINJ), from early in the ramp, so the bias and the mirror are near their final state at release: the peak is 1.213 to 1.237 V over the six corner runs, settling in 28 to 38 us, and 1.221 to 1.231 V after the supply dips. Kicks of 1/10 and 0.5/40 um had been tried and dropped before the mirror was widened (see Start-up overshoot). Here a first size of 1/20 um gave 1.230 V at ss, -40 C, 2.5 V, but at ff, 105 C, 3.6 V its current lifted the cascode gate through RN until the folding nodes reached the tail node, the input pair cut off and pg rose after every release: start-up locked in a relaxation between 0.35 and 0.9 V. 0.5/40 um locked the same way; 0.5/70 um (1.223 V) and 0.5/100 um did not. At ff, 105 C, 3.6 V the detector trips at about 0.55 V while the supply is still ramping, and vref falls back once before the second release; that was already so before this change, and it is why the fast start is kept small.

## Output bench stalled at ss, -40 C

The output bench (and supply and testmode, run the same way) began its 100 us transient from an operating point at zero supply. There every npn13G2 junction sits at zero bias, as in the shorted dummies that lost Newton before, and ngspice reached that point only by dynamic gmin stepping, and left node voltages of about -1e-70 V where the true state is zero. From that point the transient took 3 to 4 minutes at tt and ff and, at ss, -40 C, did not finish in 30 minutes (the CI runs of commits 4fe48a2 and 1c1ed37 on this machine; the project's CI run of commit f925a3f finished it). The three benches now start from rest (uic), which is the state of an unpowered part: the output bench at ss, -40 C takes 49 s and gives 1.2050 V, and no operating point at zero supply is computed.

## CI time before and after

Before: the CI run of commit 7d64f8d took 54 minutes and 252 CPU-minutes, the sign-off alone 2,463 s, the main job 13 minutes. The CI run of commit 4fe48a2 on a fresh clone took 35.7 minutes and 204 CPU-minutes, 30 of them the stalled output run at slow_cold. After the benches from the supply ramp started from rest (CI run of commit 2286d83 on a fresh clone): 24.7 minutes and 154 CPU-minutes; the main job took 61 CPU-s for its 31 points.

## Newton's tolerance and the trimmed output

The model bench's first run at typical gave a ΔVBE fit residual of 201 uV where the others were near 1 uV. The npn pair's DC sweep kept the solution of the point before: at 27 C, VBE of the 32-unit group was 0.61656 V coming down from an operating point and 0.61636 V going up from 20 C, and the operating point alone gave the higher value. At the default reltol of 1e-3 Newton stops once a step is below about 0.6 mV at these nodes, so the solution keeps up to 0.2 mV of its start. The whole circuit's trimmed sweep at typical gave 6.58 ppm/C at reltol 1e-5 against 6.28 ppm/C from the trim bench at 1e-3, with the same CPU time. Every temperature sweep (scripts/ngspice.tcl), the line bench and the trim code sweep now run at reltol 1e-5. The transients keep their own reltol of 1e-4.

## Model at the fast corner

The model's first cut tracked the circuit within 0.075 mV at tt and 0.034 mV at slow_cold, but 0.34 to 0.41 mV at fast_hot, growing with temperature below the breakpoint too. Node records of the whole circuit at ff, 105 C, 3.6 V showed the B string carrying 0.039% less current than R1 (0.01% at 27 C): the ladder's PMOS switches have their wells on vdda, and their junctions leak about 3.3 nA into the string at 105 C, which flows in the diodes but not in R2b. Holding the blocks at the core's own node voltages (from the operating-point guess) in place of fixed ones did not change it. The ladder run now measures the leakage into the string and the dummy pair (the current leaving nb and qa less the forced 5 uA), and the model subtracts it from the resistor currents: 0.061 mV at fast_hot. The first I_COMP fit, a square and a cube from the breakpoint of sqrt(I_COMP), missed the squarer's sharp turn-on by 10 nA at 80 C (0.15 mV). The fit now searches the turn-on temperature in 0.1 K steps for a cubic that starts there.
In the CI run of commit ad4dd89 the model then missed by 0.27 mV above 85 C at slow_cold: the curvature chain held vref at the guess of the reset code, 7 mV above the trimmed output there, so I_REF was 0.6% high and I_COMP turned on about 2 K late. The chain now runs with vref at 1.2 V and at 2% above, and the model moves I_COMP's turn-on with vref (about 250 K/V, 3 K for 1%): 0.029, 0.028 and 0.042 mV at tt, slow_cold and fast_hot in single-bench runs.

## Start-up released before the amplifier was biased

At ff, 105 C, 3.6 V the start-up released at 9.1 us with vref at 0.56 V while the amplifier's bias node was at 0.93 V of its final 1.68 V: det rested at 1.46 V, at the balance of the vref sense against its weak pull-up, and the inverter's threshold rose past it with the supply ramp. The unbiased amplifier let pg rise, vref fell to 0.29 V and the start-up engaged again. The same balance, vref near 0.69 V with det at 1.49 V, is a DC solution of the circuit. Four changes were tried in scratch runs of the whole circuit (2026-12-25):

- A scaled copy of the amplifier's bias diode and RN in series with the vref sense, so that det could fall only once the bias node was high. Its threshold followed the pull-up current, so it rose by 0.3 to 0.43 V from 2.5 to 3.6 V, and with the injector still on while the detector waited, vref reached 1.84 V at ss, -40 C, 3.6 V.
- A regenerative pull-up on det (a second long PMOS gated by detb) and a separate bias sense. The long device's gate capacitance coupled detb back into det, which then sat at the inverter's threshold for microseconds, and the new sense node started below ground.
- Release on vref and bias together, with the injector stopped by a vref sense of its own and the replica biased from vref. The replica was then too weak at low vref, and vref stuck at 0.765 V at ff, 105 C, 3.6 V with the injector alone.
- The built one: the vref and headroom sense (det) and a bias sense (bsen, a 0.5/100 um NMOS on the bias node against a long PMOS) each end in a Schmitt trigger, the injector stops at the vref trip, and pg is handed to the amplifier only when both are released. With the replica at 11/2 um the output overshot to 1.45 to 1.66 V at ss, -40 C, 3.6 V while the detector waited for the bias, since the replica then drove the output device past its final current; at 16/2 um it peaks at 1.217 V. Two runs stopped with 'timestep too small' at the release until the release gate and the Schmitt feedback devices were made weak (0.5/2 um) and MPBS and MNOKH small (0.3/60 um), which softens the edges that kicked the bias node and ok. The release sense's 0.5/40 and 0.5/60 um versions released at ff too early and overshot to 1.29 to 1.34 V.

## Supply-sense dead band

At ss, -40 C the supply sense's ok fell gradually below about 2.38 V, det parked at 0.9 to 1.0 V with act low, and MPSW, gated by detb, half conducted from node x, which MPX held at VDDA, so pg was pulled toward VDDA and vref followed VDDA - 1.13 V. MPSW, the replica's bias and MPX now all follow act, through the Schmitt triggers, so x is never at VDDA while MPSW conducts. ok's pull-down takes 28 to 45 nA from vref (two 0.5/100 um NMOS in series) where MNOKL, gated by VDDA, took 0.89 to 1.60 uA all the time, and MNOKH adds 0.27 to 0.54 uA while the start-up is active, which gives the supply sense its hysteresis.

## Start-up pull-up nodes below ground, mended

The inner nodes of the four series pull-ups carry the long channels' charge. With 2 fF of wiring they fell to -9 V in every ramp at fast_hot; 10 fF to ground left -0.7 to -1.3 V, and one 0.3/400 um device in place of the four took det to -0.43 to -0.51 V and slowed it through its own channel capacitance. A 40 fF MIM capacitor from each inner node to VDDA carries the nodes up with the ramp, and the lowest node of the cell in the start-up bench is now -0.002 to -0.083 V over the corners.

## Ladder leakage into the B string

The ladder's PMOS switches barely conducted at the string's 0.55 to 0.8 V, but their p+ junctions in a well at VDDA leaked 3.2 nA into the B string at ff, 105 C (block run at code 64), about 0.17 mV at vref, an error that is not proportional to absolute temperature and so survives the trim. The switches are now NMOS alone with their gates at VDDA: the string's leakage at ff, 105 C is 0.05 nA out of B and 0.01 nA out of A, and supply rejection at slow_cold rose from 58.2 to 66.4 dB, since the PMOS gates coupled VDDA into B as well (psrr at slow_cold on commit bdc01ae).

## Temperature sweeps of mismatch samples without an operating point

In the split mismatch record (tt, the circuit of commit c1e552a), some samples lost their trimmed temperature sweep: 2 of 30 with mismatch in error_amp alone (commit 44141b8) and 3 of 30 with mismatch in npn_array alone (commit 417744c).

| Run | Sample | Code | What ngspice met |
|---|---|---|---|
| error_amp | 26 | 64 | no operating point at 78 C going up: gmin and source stepping failed, the transient operating point stopped with 'timestep too small' at the core's npn |
| error_amp | 22 | 60 | 'singular matrix' at an inner net of core_res, gmin and source stepping failed, the transient operating point had not ended after 19 minutes and was stopped |
| npn_array | 8 | 64 | as sample 26, at 79.5 C |
| npn_array | 10 | 72 | 'singular matrix' at inner nets of core_res, then as sample 26 |
| npn_array | 28 | 47 | as sample 22, stopped after 12 minutes |

78 to 80 C is where the squarer's output turns on (see Operating points that needed gmin stepping, the squarer's dlim node). In these runs core_res is nominal, through the nominal library's rppd; the nominal run and the 3-sample whole record of the same circuit reported no singular matrix at core_res, and the whole record of commit 40a596d lost none of its 30 samples. The cause is not found yet. The split record leaves such samples out and lists them. The benches' limit of 120 minutes lets one stalled sample hold a run for two hours, so a split run is best watched, or its benches given a shorter limit.

## Squarer output sink in triode

MNO2's gate sat on the iref_sq diode (0.72 V), which held dlim at 0.13 V, under MNO1's 0.29 V saturation voltage at fast_hot: the stated mirror gain of 1.4 was about 1.0, and I_COMP at the hot end was set by a triode device. MNO2 now takes its gate from a diode of its own (MNQ4, 1/120 um at Ib0, 1.13 to 1.21 V), dlim sits at 0.43 V and MNO1 is 157 to 195 mV above saturation at 105 C. The mirror gain is 1.22, which puts the lift at 105 C at 1.69, 2.07 and 2.30 mV at slow_cold, tt and fast_hot. The output's bound moved from 0.8 I_REF to about 24 Ib0 (2.7 uA at tt, 105 C, about 54 mV through Rt), still proportional to I_REF. Over 20 mismatch samples at tt the lift spreads with a sigma of 0.72 mV and 14 samples fall outside 1.5 to 2.5 mV; it follows the breakpoint sample by sample, so the spread is ptat_gen's, not the squarer's (doc/margins.md).

## Mirror headroom in comp_sub and ptat_gen

comp_sub's RC of 7 segments left MNR2 and MNR4 32 mV above saturation at fast_hot with the rectifier on; 10 segments (108 kohm, 0.24 V) give at least 69 mV. ptat_gen's cascode on the amplifier's bias output ran at -50 mV at ss, 2.5 V, 105 C, because the bias node sits at 1.4 to 1.7 V; that output has no cascode now and stays within 0.4% of the other outputs.

## Reference-current loop gain at fast_hot

loop_iref gave 36 dB of DC gain at fast_hot against 70 to 72 dB elsewhere. The bench breaks the loop at one input of the OTA, and above the breakpoint vref follows I_REF through the curvature chain and returns to the other input, so the gain seen at the break tops out near the inverse of that return. With test mode on, or with the return taken out, the OTA's own loop has 70 dB; the bench prints both, and row iref_ota_gain holds the second.

## Saturation margins of error_amp

`make margins` found the input pair 24 to 25 mV above saturation at ff, 3.6 V, 105 C and the load pair 46 mV at ss, 2.5 V, -40 C. The bias chain RN sets the folding nodes and RP the load cascodes' gate, so both were redrawn: RN from 200 to 164 kohm lowers the folding nodes, and RP from 200 to 267 kohm gives the load pair more drain voltage (16 segments each, 20 and 32.5 um long).

## Start-up and dip benches losing the kit's npn13G2 at cold

With the new start-up, transients at ss, -40 C stopped with 'timestep too small' at the core's npn13G2 at the moments the start-up switched (release after power-up, re-engaging after deep dips), and which case failed moved with every small change. The same cases finish at reltol 1e-5 or with trtol 1 and agree with the runs that finished at 1e-4, so the start-up, dip, supply-sense and escape benches now run at reltol 1e-5.

## Signoff's own extraction of npn_array

The whole sign-off was started on signoff's own extraction of npn_array (selft=1 and the 28 shorted dummies kept) on the circuit of commit bdc01ae. Its trim bench needed gmin stepping at most points (29 notes at tt, 28 at slow_cold), took 594 CPU-s at tt and 935 at slow_cold against about 65 and 84, and failed at fast_hot: no operating point at code 64, with a singular matrix at an npn13G2's inner collector node, gmin and source stepping and the transient operating point all failing; the sweep at tt failed too. The run was stopped after the trim bench's corners and 15 of its 30 samples. The whole circuit keeps the project's own extraction with selft=0 (row selft_extraction).

## Shipped model parameters stale

The committed typical parameter file had been written before the ladder, squarer, comp_sub, ptat_gen and error_amp changes. Against the whole circuit at tt it missed by 3.25 mV at code 0, 1.75 mV at code 25 and 0.41 mV at the trimmed code 63, all at 105 C: its I_COMP cubic term (-3.59e-12 against -2.99e-13 A/K^3 fitted now) flattened the current above 95 C, and at low codes the turn-on moves down with vref, so the cubic ran beyond its span. The model row had passed because its bench fits afresh and compares its own fit at the trimmed code. Fix: the file written again by `make model_parameters`, and the row model_shipped, which reads the committed file at five codes over temperature in every CI run: 0.189 mV at the worst, code 0 at 105 C.

## Start-up at the slow corner when hot

At ss, 105 C, 2.5 V the start-up's drive (the injector and a replica biased by a fixed NMOS with its gate at VDDA) held vref at 0.74 V, on the vref sense's trip point, so det took 26 us to fall after the bias was up and the reference settled in 62.6 us; some mismatch samples never released. The drive's two parts fall with temperature, while the core's current and the trip do not fall as fast. Attempts, each a scratch transient (the startup bench's deck with the cell patched, not committed) at ss 105 C 2.5 V, ss -40 C 3.6 V and some of tt, ff and ss -40 C 2.5 V; the plateau figures are scratch DC sweeps with the start-up held active:

1. The replica's bias wholly a copy of the amplifier's PTAT bias, through an NMOS with an rppd degeneration equal to the amplifier's RN, and an 8/2 um replica: with the start-up held active, vref rested at 1.05 to 1.15 V at every corner, supply and temperature. In the ramp, MPBS's push on the bias node was copied too, and vref reached 1.30 V at ss, -40 C, 3.6 V; without MPBS the bias sense never let go there; without the injector the release waited for the bias everywhere (52.6 to 57.6 us at ss, 105 C).
2. The fixed replica kept, with the copy of the bias added while active: 49.0 us at ss, 105 C, 2.5 V, but 1.58 V at ss, -40 C, 3.6 V, where MPBS's push was copied before the bias sense let go.
3. The copy added only once the bias sense has let go (bokb), the fixed replica and the injector kept: taken. In the scratch node records the release at ss, 105 C, 2.5 V comes 2 to 5 us after the bias (about 21 us against 47 us), and in the CI run of commit d9e76ec the reference settles in 48.98 us; the rest is the curvature chain: iref_gen's OTA slews its 5.4 pF for about 11 us, then comp_square's bias nodes bq and bc charge at Ib0 (about 110 nA) for about 20 us, and I_COMP's last 1.8 mV arrives 23 to 27 us after the release. Over 20 mismatch samples at that corner start-up takes 38.35 to 53.28 us, 3 samples above 50, and every sample starts (CI run of commit d9e76ec), so the mismatch row stays open.
4. comp_square's bq pulled down while su is high, so its mirrors wait charged: 40.5 us at ss, 105 C, 2.5 V, but at release the squarer's output mirror burst on at cold (1.246 V peak at ss, -40 C, 3.6 V, and 48.2 us at ss, -40 C, 2.5 V, against 38.5). Not taken.

The switch on act first sat below MNPT's degeneration; once released, MNPT's source then floated, and the comp bench's DC sweeps found no operating point at tt, -12 C (CI run of commit 7c22c40). The switch now sits above MNPT, so every node of the branch is held by a conducting device, and the guess was typed out again. The injector, the vref sense and its trip are unchanged. Node okl, between MNOKL and MNOKL2, had no wire load and rose up to 3.7 V above VDDA at slow_cold, 2.5 V; it has 5 fF now.

## Planted comp_sub fault without an operating point

In the CI run of commit d9e76ec the fault comp_sub_mirror_width (comp_sub's mirror drawn 7 um wide) reran the comp bench. Its first DC point, at fast_hot and 27 C, failed gmin and source stepping and fell into ngspice's transient fallback; the run was stopped after 62 minutes. In the project's CI run of commit f373e5f the comp and model benches of that fault ended with ngspice's error at fast_hot, so the planted-fault stage failed (2 of 4 items). The scratch operating points that an earlier version of this note cited ran at 105 C, the corner header's temperature, not at 27 C, so its conclusion (the trouble is older than the start-up's bias copy) is withdrawn. On the circuit of commit c60eb22 the faulted comp bench at fast_hot reached its 27 C point by dynamic gmin stepping (scratch signoff sim run of that commit with the fault applied).

Cause: the fault turns the curvature chain on at 18.7 C at fast_hot, so at 27 C the rectifier's diode node ip4 sits at 0.566 V, while the guess has it at 0.207 V, where the chain is off. In scratch runs of the faulted comp deck at 27 C, Newton reached the point from ip4 at 0.55 V and above (0.6, 0.8 and 1.2 V also tried), and failed from 0.52 V and below; from 0.45 and 0.30 V it failed even with every other node set to the exact solution. The unfaulted circuit at fast_hot, 27 C converged from every start tried, 0.45 to 1.2 V. The kit's MOS model has no step limiting: below its level the diode carries a small fraction of its current, and Newton's first step overshoots. Sweeps up from 27 C had met the same thing where the chain turns on (see Temperature sweep into the detector's balance).

Tried and not kept:

1. The guess writes ip4 at its highest value over the points (0.698 V). The guess's own run then needed gmin stepping at 18 of the 32 typical codes and at -40 C at tt and ss.
2. A sweep from 105 C straight to 27 C in one step: no operating point at 27 C at ff, and gmin stepping at codes 0 and 127.

Fix:

- Every temperature sweep (scripts/ngspice.tcl) now runs down from its hottest point in 1 C steps, starting from the guess at that temperature. Going down, the chain turns off between points rather than on.
- The guess has slow_cold at 105 C and fast_hot at -40 C added, so each corner has a line on each side of 27 C. Before that, ss at 105 C started from the line through 27 and -40 C, with the chain off, and needed gmin stepping.
- The model bench's whole-circuit checks at 27 C sweep down from 105 C.
- The guesses of blocks run apart carry copynodesets, as the whole circuit's guess does. Without it, the curvature chain alone needed gmin stepping at 105 C.

Single sweeps at 27 C still start from the guess there: the trim bench's code search and the main job's 27 C point. No planted fault reaches those runs.

Results (signoff sim runs on the benches of commit 8f52e05, one corner each):

| Run | Figure | Operating points |
|---|---|---|
| comp, fault applied, fast_hot | breakpoint 18.66 C, comp_lift 6.904 mV (the row fails, as the fault should make it) | Newton alone |
| model, fault applied, fast_hot | model_comp_turn_on 40 C (the row fails) | Newton alone |
| comp, slow_cold | comp_lift 1.683 mV (1.683 before) | Newton alone |
| trim, slow_cold | 6.679 ppm/C (6.679 before) | Newton alone, where one point needed gmin stepping before |
| model, tt | model_error 0.0225 mV (0.0221 before) | Newton alone |
| model, slow_cold | model_error 0.0310 mV (0.0301 before) | the 27 C check at code 0 needed gmin stepping once |

At slow_cold, 105 C and code 0, the guess's straight line in the code misses the ladder: in scratch runs, with the coarse taps' guess left out Newton converged, and with the fine taps' guess left out it had not converged when the run was stopped after 200 s. This point stays under newton_ops.

In the CI run of commit a31f107 the planted-fault stage passed 4 of 4 items. With the fault applied, comp_lift read 6.68 to 6.97 mV and model_comp_turn_on 40 C at the three corners. The faulted model bench at tt needed gmin stepping in three sweeps (chain_normal, circuit_63 and circuit_sweep); those runs are of the faulted circuit, not of the design. The unfaulted operating points that needed gmin stepping in that run are those listed under newton_ops. The specification stage took 2576 s, against 2249 s in the CI run of commit d9e76ec. The trim bench's sweeps took 37 to 42 CPU-s, against 56 to 60.
