Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases from the kit's device data. A second reading of the plan added the case S1. The first cut on transistors was then read as netlists and waveforms, which gave the findings F1 to F6. The table keeps each fault with its failing case, its severity, the fix and the test or run that covers it. Figures are from the whole run ``make signoff`` on b2d130e (2026-12-21, extracted core), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One tail node per unit kept its whole capacitance in the low range, so the pair slewed at 2f0 and ran class C. The range step came out near 9 to 10.3 dB and the low-range turn-on delay near 0.5 ns.
     - blocks the design
     - Four identical slices per unit, each with its own LO pair, neutraliser, steal device and tail. The low range turns off three slices' cascodes and holds their steal gates high.
     - Row ``range`` at every corner: 11.89 dB (ss_hot) to 12.11 dB (ff_cold). Worst transition 0.72 ns at tt and 0.75 ns at most (steps bench). Row ``model`` in both ranges: the model, whose tail capacitance scales with the conducting slices, is within 0.03 dB of the transistors at tt and 0.31 dB at most (ss_hot).
   * - R2
     - A diode replica on a copy of the tail, forced from both ends, moved 0.17 V for a 2% current mismatch and ate either the steal margin or the tail headroom.
     - costs a row
     - Feedforward common mode with no loop. Since F1 it is an LO device at the LO pair's I/2 density stacked on a resistor share of VDD.
     - Bias bench at every corner: tail at the LO crossing 0.361 V at tt and 0.319 V at ss_cold (row ``tail_headroom``), steal window 0.338 V at tt and 0.156 V at ss_cold (row ``steal_window``).
   * - R3
     - Turn-on steps of the tail nodes kicked the cascode line down by 45 to 120 mV, and a RANGE change from low to high dropped it for 3 to 25 ns by charge sharing.
     - costs margin
     - 10 pF of MOS decoupling on the cascode line and 2 pF on the mirror line, inside the core. The levels bench sets RANGE before the run.
     - Steps bench: the cascode line moves at most 4.1 mV at tt and 6.3 mV at ff_hot (row ``cascode_line``, 10 mV). Rangestep bench: code 11 settles 0.60 ns after RANGE goes high at tt and at most 1.01 ns, and at most 0.74 ns after it goes low (stretch rows). The slow recovery of the first cut was the mirror line's (F6).
   * - R4
     - The buffer swing follows its load resistor, and the locked slow corners pair slow transistors with high resistors, so CI never sees slow transistors with low resistors.
     - costs margin
     - The LO budget is at least 0.2 V per side at every corner and crossing. Since F1 the buffer's tail is VDD less a Vgs across poly, so the swing is a ratio of poly resistors, and the buffer bench carries the drawn core's 161 fF a switch-gate line.
     - Row ``lo_swing`` at every corner: 0.256 V at tt and 0.218 V at ss_hot. At the nine crossings (``make crossings`` of 2026-12-21, extracted core, tabled in ``doc/crossings.md``) the swing is 0.2003 V at its thinnest (ss, 125 C, 1.62 V, low passives), after the buffer's tail went from 60 to 62 copies. The first run of the crossings missed there, at 0.195 V. The tail headroom (0.306 V at least) and the steal window (0.170 V at least) hold at every crossing.
   * - R5
     - The balun loss was taken from the matched-source formula, while the DAC drives the tank with a current, so the loss was 1.94 dB and not 0.97 dB.
     - costs margin
     - The balun shows the port as 250 ohm across the primary, so the tank is 200 ohm with the 1000 ohm inductor loss.
     - Balun bench: primary Q 10.0, loaded Q 1.98, loss 0.96 dB.
   * - R6
     - A RANGE inversion planted inside the core also enters the simulations that the model takes its parameters from, so the model row could not see it.
     - costs a fault
     - The model's fault is RANGE inverted in the top level, outside the blocks that feed the model.
     - Fault ``range_inverted`` (a spare slice driver inverting RANGE ahead of every driver and the core in ``cells/rfdac.spice``) fails row ``model`` at every corner, 12.07 to 12.37 dB against 1 dB, while the model bench's block runs and the model are untouched.
   * - S1
     - Nothing set the DC level at the LO buffer's input. From a ground-referenced 50 ohm source at 0 dBm the pair's gates sit at 0 V with 0.32 V peaks, so the buffer is off and there is no carrier. A bench with a DC offset on the LO would hide it.
     - blocks the design
     - The buffer terminates each pin by 50 ohm to VSS, AC couples it through 1 pF to the pair's gate, and biases the gate from VLI, a pair-type diode in the bias block. The port table states that the LO needs no DC level.
     - Every bench drives the LO from ground-referenced 50 ohm sources. Row ``lo_swing`` and every whole-circuit row (levels, steps, pam4) at every corner.
   * - F1
     - The bias bench opened the steal window from a fixed 0.25 V crest, while the buffer gave 0.275 to 0.293 V at the slow corners. The window at the real crest was about 0.02 V at ss_hot, and code 00 was 42.4 dB down there. The buffer's swing followed the poly resistor and the common mode rose with temperature, so no common mode met both the window and the headroom at the slow corners.
     - costs a row
     - The bias bench takes the crest from the buffer, driven from 50 ohm at 0 dBm into a core at code 00, in the same deck. The buffer's tail is VDD less a Vgs across poly, so its swing follows VDD like the window. The common mode is an LO device at I/2 on a resistor share of VDD, so it falls with temperature like the LO pair's Vgs. This was the second attempt at both rows (the first cut was the first).
     - Rows ``steal_window`` and ``tail_headroom`` at every corner: window 0.162 V at ss_cold from a 0.212 V crest, headroom 0.319 V at ss_cold. Code 00 at least 50.1 dB down (ss_hot, levels bench).
   * - F2
     - tb/ctune.spice took the core's output capacitance from a small-signal deck that was not kept, so nothing could retune the balun for the drawn core, and a user had no figure for the core's output capacitance.
     - costs margin
     - The cout bench gives the core's capacitance across OUTP-OUTN at codes 11 and 00, and the ctune bench sweeps the tuning capacitance at code 11, high range, large signal. ``make ctune`` writes tb/ctune.spice from both, with a first line that says it is generated. The port table states the capacitance.
     - Cout and ctune benches at tt on the extracted core (``make ctune``, 2026-12-20): 169 fF at code 11 and 169 fF at code 00 against 75 fF on the schematic, tuning capacitance 0.470 pF against 0.564 pF. Row ``tuning`` at tt: the committed value is -0.000 dB from the sweep's best.
   * - F3
     - Codes 01 and 10 lay about 2% of a step low at every corner but ss_hot, a shared mechanism and not matching.
     - costs margin
     - The separating bench (levelsplit) traced it to the outputs' common mode at 2f0, which the balun's uncoupled primary halves let swing and which reached the switch gates through the buffer's output impedance. A centre-tapped primary is one winding, so the benches' balun now couples its halves (k = 0.8) at the same differential reactance, Q and loss.
     - Levelsplit bench at tt on the uncoupled balun (``signoff sim``, schematic): -2.05% whole circuit, 0.13% with the outputs' common mode held. Stretch rows ``err*_typical_aim`` at tt: 0.25% and 0.32% high range, -0.18% and -0.16% low range, against 1%.
   * - F4
     - At code 11 the outputs swung from 1.39 to 2.18 V at 1.8 V, so at 1.98 V the off device of a conducting LO pair saw about 2 V from drain to source. Sign-off does not check device voltages.
     - costs reliability
     - The levels bench prints the largest drain-source and drain-gate voltage of any core device over both ranges, slices 0, 1, 4 and 5 probed as the extracted core names them. The kit on this machine states no voltage rating for its 1.8 V devices, so two stretch rows hold the figures to the supply's top, 1.98 V.
     - Rows ``device_vds`` and ``device_vdg``: 1.799 V and 1.820 V at tt, 1.979 V and 2.008 V at most (ff_cold). The range inverter is four times wider and two long bleeds hold its output a millivolt or two off the rails, which meets ``device_vds``. A steal gate dips 28 mV below VSS and RANGE rises 5.6 mV above VDD, and three recorded attempts on the drivers reached 1.9905 V at best, breaking the drivers' edge row, so ``device_vdg`` stands out of reach in ``signoff/pending`` (design notes). The devices on the outputs see at most 1.728 V, because the coupled balun (F3) holds the outputs' common mode.
   * - F5
     - The reference's cascode takes its gate from VCAS, which the PMOS copy of IREF makes, and that copy's gate is the reference node. The operating point finds the working state, but nothing showed that a supply ramp does.
     - costs a start-up row
     - The startup bench ramps the whole circuit's supply over 2 us with the reference rising alongside, and again with the reference arriving 1 us after the supply. It reads the core's current 1 us after both are up, against the working state.
     - Rows ``startup_with`` and ``startup_late`` at every corner: 99.997 to 100.008% and 99.994 to 100.009% of the working state, against 99 to 101%. The first bias's loop, with the IREF copy cascoded from VCAS, read 0.0004% on the same bench at ff_hot (design notes).
   * - F6
     - After a change from code 11 to code 01 the level fell by 1.35% of a step between 4 ns and 200 ns at tt, because a filter resistor left the mirror line recovering from the mirrors' overlap kick with a time constant near 20 ns.
     - costs accuracy
     - The mirror line is tied straight to the reference diode, with 20 pF of MOS gate on it, so the levels bench reads settled levels.
     - Row ``drift`` at every corner: 0.53% of a step at tt and 0.82% at ss_hot, against 1%.
