Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases from the kit's device data. A second reading of the plan added the case S1. The first cut on transistors was then read as netlists and waveforms, which gave the findings F1 to F6. The table keeps each fault with its failing case, its severity, the fix and the test or run that covers it. Figures are from one whole run of ``signoff run signoff/rfdac.toml`` on the schematic, unless a row names another run.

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
     - Row ``range`` at every corner: 12.22 to 12.39 dB. Low-range worst transition at tt: 0.73 ns (steps bench, ``worst_low_ns``). The model row in both ranges waits for the model.
   * - R2
     - A diode replica on a copy of the tail, forced from both ends, moved 0.17 V for a 2% current mismatch and ate either the steal margin or the tail headroom.
     - costs a row
     - Feedforward replica with no loop: a diode-connected LO-type device on a 100 uA copy of IREF, narrow enough that its overdrive covers the LO device, the tail's 0.3 V and 50 mV.
     - Bias bench at every corner (``signoff sim``, schematic, after F1). Common mode 1.15 to 1.22 V. Tail at the LO crossing 0.361 V at tt and 0.319 to 0.397 V over the corners. Steal window at each corner's own crest 0.343 V at tt and 0.161 V at ss_cold, the smallest. The replica is now an LO device at I/2 on a resistor share of VDD (see F1).
   * - R3
     - Turn-on steps of the tail nodes kicked the cascode line down by 45 to 120 mV, and a RANGE change from low to high dropped it for 3 to 25 ns by charge sharing.
     - costs margin
     - 10 pF of MOS decoupling on the cascode line and 2 pF on the mirror line, inside the core. The levels bench sets RANGE before the run.
     - Steps bench (``signoff sim``, schematic, after F6): the cascode line moves at most 2.9 mV at tt and 4.6 mV over the corners (row ``cascode_line``). Rangestep bench, same runs: code 11 settles 0.56 ns after RANGE goes high at tt and at most 0.64 ns over the corners, and 0.65 to 0.73 ns after it goes low. The slow recovery of the first cut was the mirror line's (see F6).
   * - R4
     - The buffer swing follows its load resistor, and the locked slow corners pair slow transistors with high resistors, so CI never sees slow transistors with low resistors.
     - costs margin
     - The LO budget is at least 0.2 V per side at every corner and crossing, and the buffer is sized for the low end.
     - Row ``lo_swing`` at every corner (buffer bench, ``signoff sim``, schematic, after F1): 0.257 V at tt, 0.223 V at ss_cold, the smallest. The buffer's tail is now set by VDD less a Vgs across poly (see F1). The crossings were run once on the buffer and bias benches outside CI: 0.205 V of swing with slow transistors and low resistors at 1.62 V, 0.206 V with fast transistors at 1.62 V and 125 C, both within the budget (design notes).
   * - R5
     - The balun loss was taken from the matched-source formula, while the DAC drives the tank with a current, so the loss was 1.94 dB and not 0.97 dB.
     - costs margin
     - The balun shows the port as 250 ohm across the primary, so the tank is 200 ohm with the 1000 ohm inductor loss.
     - Balun bench: inductor Q 10, loaded Q 1.99, loss 0.96 dB.
   * - R6
     - A RANGE inversion planted inside the core also enters the simulations that the model takes its parameters from, so the model row could not see it.
     - costs a fault
     - The model's fault is RANGE inverted in the top level, outside the blocks that feed the model.
     - The fault entry that comes with the model bench (``fault_range_inverted`` in ``signoff/pending``).
   * - S1
     - Nothing set the DC level at the LO buffer's input. From a ground-referenced 50 ohm source at 0 dBm the pair's gates sit at 0 V with 0.32 V peaks, so the buffer is off and there is no carrier. A bench with a DC offset on the LO would hide it.
     - blocks the design
     - The buffer terminates each pin by 50 ohm to VSS, AC couples it through 1 pF to the pair's gate, and biases the gate from VLI, a pair-type diode in the bias block. The port table states that the LO needs no DC level.
     - Every bench drives the LO from ground-referenced 50 ohm sources. Row ``lo_swing`` at every corner (0.23 to 0.29 V), and every whole-circuit row (levels, steps, pam4) at every corner.
   * - F4
     - At code 11 the outputs swing from 1.39 to 2.18 V at 1.8 V, so at 1.98 V the off device of a conducting LO pair sees about 2 V from drain to source. Sign-off did not check device voltages.
     - costs reliability
     - The levels bench prints the largest drain-source and drain-gate voltage of any core device over both ranges, the gate taken against either diffusion. The slices probed are 0 and 4 (on VCAS) and 1 and 5 (on the switched line), because the other slices repeat one of them with the same data. The kit on this machine states no voltage rating for its 1.8 V devices, so two stretch rows hold the figures to the supply's top, 1.98 V.
     - Rows ``device_vds`` and ``device_vdg`` at every corner (``signoff sim signoff/rfdac.toml levels`` per corner, schematic, 2026-12-20). Drain-source 1.803 V at tt and 1.983 V at ff_hot (the range inverter at the supply), drain-gate 1.820 V at tt and 2.003 V at ff_hot (a steal device, its gate 23 mV below VSS on the driver's edges). The devices on the outputs see at most 1.719 V at tt and 1.944 V at ff_cold. The misses of a few millivolts at ff_cold and ff_hot are listed in ``signoff/pending``.
   * - F5
     - The reference's cascode takes its gate from VCAS, which the PMOS copy of IREF makes, and that copy's gate is the reference node. The operating point finds the working state, but nothing showed that a supply ramp does.
     - costs a start-up row
     - The startup bench ramps the whole circuit's supply over 2 us with the reference rising alongside, and again with the reference arriving 1 us after the supply and rising over 1 us. It reads the core's current 1 us after both are up, with the LO running for the last 100 ns, against the working state from the operating point with the same LO start.
     - Rows ``startup_with`` and ``startup_late`` at every corner (``signoff sim signoff/rfdac.toml startup`` per corner, schematic, 2026-12-20): 99.996 to 100.01% of the working state, worst 99.996% at ss_hot, against 99 to 101%. The bias starts in both cases at every corner and at the nine crossings (``make crossings``, 99.983 to 100.01%). With the LO running through the ramp (``make startup-lo``, tt and ss_cold) both cases read 100.000 to 100.003%. The first bias's loop, with the IREF copy cascoded from VCAS, reads 0.0004% on the same bench at ff_hot.
   * - F1
     - The bias bench opened the steal window from a fixed 0.25 V crest, while the buffer gave 0.275 to 0.293 V at the slow corners. The window at the real crest was about 0.02 V at ss_hot and code 00 was 42.4 dB down there. The buffer's swing followed the poly resistor and the common mode rose with temperature, so no common mode could meet both the window and the headroom at the slow corners.
     - costs a row
     - The bias bench takes the crest from the buffer, driven from 50 ohm at 0 dBm into a core at code 00, in the same deck. The buffer's tail is VDD less a Vgs across poly, so its swing is a resistor ratio that follows VDD. The common mode is an LO device at I/2 on a resistor share of VDD.
     - Rows ``steal_window`` and ``tail_headroom`` at every corner (bias bench, ``signoff sim``, schematic): window 0.161 V at ss_cold and 0.177 V at ss_hot, headroom 0.319 V at ss_cold and 0.392 V at ff_cold. Row ``lo_swing``: 0.223 V at ss_cold. Code 00 is 49.7 dB down at ss_hot (levels bench).
   * - F3
     - Codes 01 and 10 lay about 2% of a step low at every corner but ss_hot, a shared mechanism and not matching.
     - costs margin
     - Separated: the outputs' common mode at 2f0, which the balun's uncoupled primary halves let swing, reaches the switch-gate lines through the buffer's output impedance. Not fixed inside the IP. A load that holds the centre tap's common mode at 2f0, or a much stiffer switch-gate drive, is needed.
     - Levelsplit bench at tt (``signoff sim``, schematic): -2.05% whole circuit, -0.01% with the gates copied from a fixed-load buffer, 0.13% with the outputs' common mode held, -1.05% with the gates' common mode held. With the balun's primary halves coupled at k = 0.8 (a private copy, levels bench, tt): -0.02% and 0.03%. Stretch row ``level_error_systematic`` at tt, missed.
   * - F6
     - After a change from code 11 to code 01 the level fell by 1.35% of a step between 4 ns and 200 ns at tt, because a filter resistor left the mirror line recovering from the mirrors' overlap kick with a time constant near 20 ns.
     - costs accuracy
     - The mirror line is tied straight to the reference diode, with 20 pF of MOS gate on it.
     - Row ``drift`` at every corner (drift bench, ``signoff sim``, schematic): 0.41% at tt, 0.68% at ss_hot, the largest.
