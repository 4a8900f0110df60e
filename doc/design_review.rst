Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases from the kit's device data. A second reading of the plan added the case S1, and the review of the first cut on transistors added the F cases. The table keeps each fault with its failing case, its severity, the fix and the test or run that covers it. Figures are from one whole run of ``signoff run signoff/rfdac.toml`` on the schematic, unless a row names another run.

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
     - Bias bench at every corner. Common mode 1.10 to 1.25 V. Tail at the LO crossing 0.35 V at tt and 0.296 to 0.396 V over the corners. Steal window 0.36 V at tt, 0.138 V at ss_cold and 0.065 V at ss_hot. The two misses (0.296 V at ff_cold, the steal window at both slow corners) are listed in ``signoff/pending``.
   * - R3
     - Turn-on steps of the tail nodes kicked the cascode line down by 45 to 120 mV, and a RANGE change from low to high dropped it for 3 to 25 ns by charge sharing.
     - costs margin
     - 10 pF of MOS decoupling on the cascode line and 2 pF on the mirror line, inside the core. The levels bench sets RANGE before the run.
     - Steps bench: the cascode line moves at most 3.0 mV at tt and 5.3 mV over the corners (row ``cascode_line``). Rangestep bench: code 11 settles 14.3 ns after RANGE goes high at tt (11.9 to 14.9 ns over the corners) and 0.62 ns after it goes low. The slow recovery is printed by a stretch row and described in the design notes.
   * - R4
     - The buffer swing follows its load resistor, and the locked slow corners pair slow transistors with high resistors, so CI never sees slow transistors with low resistors.
     - costs margin
     - The LO budget is at least 0.2 V per side at every corner and crossing, and the buffer is sized for the low end.
     - Row ``lo_swing`` at every corner: 0.26 V at tt, 0.23 V at ff_cold. The buffer bench at the nine crossings (``make crossings``, schematic, 2026-12-20, tabled in ``doc/crossings.md``): 0.207 V at ss_cold_rclow, the least, and 0.222 V at ff_hot_lv_rclow, so the row holds at every crossing. The other benches there miss the tail headroom at sf_cold_lv (0.253 V) and ff_cold_rchigh (0.296 V) and the steal window at the ss and fs crossings (0.065 to 0.138 V), all listed in ``signoff/pending``.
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
