Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases from the kit's device data. A second reading of the plan added the case S1. The first cut on transistors was then read as netlists and waveforms, which gave the findings F1 to F6. The landed IP with its core drawn was read as layout, netlists, waveforms and documents, which gave L1 to L4, M1 to M3, D1 and D2, and the plan's part beyond the specification (power-down, the whole IP drawn, resistance in the core's view, 915 MHz) was reviewed again, which gave P1 to P5. The power-down mode and the redrawn core were then read again, which gave W1 to W5, and a reading of the repairs and of the plan for drawing the other blocks amended W1 and W4 and added W6 and W7. The table keeps each fault with its failing case, its severity, the fix and the test or run that covers it. Figures are from ``.ci/run`` on a fresh clone of 27e0753 (2026-12-21) (drawn core extracted, the other blocks as schematics), unless a row names another run. The LO buffer, the drivers and the bias were drawn after W1 to W7, and the rows W3 to W7 name the runs on the drawn blocks. The whole IP was then assembled with its straps, and W3, W6 and W7 name the run on it. A finding that later work takes is marked open, with what takes it.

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
     - Row ``range`` at every corner: 11.90 dB (ss_hot) to 12.11 dB (ff_cold). Worst transition 0.73 ns at tt and 0.75 ns at most (steps bench). Row ``model`` in both ranges: the model, whose tail capacitance scales with the conducting slices, is within 0.03 dB of the transistors at tt and 0.31 dB at most (ss_hot).
   * - R2
     - A diode replica on a copy of the tail, forced from both ends, moved 0.17 V for a 2% current mismatch and ate either the steal margin or the tail headroom.
     - costs a row
     - Feedforward common mode with no loop. Since F1 it is an LO device at the LO pair's I/2 density stacked on a resistor share of VDD.
     - Bias bench at every corner: tail at the LO crossing 0.361 V at tt and 0.319 V at ss_cold (row ``tail_headroom``), steal window 0.339 V at tt and 0.157 V at ss_cold (row ``steal_window``).
   * - R3
     - Turn-on steps of the tail nodes kicked the cascode line down by 45 to 120 mV, and a RANGE change from low to high dropped it for 3 to 25 ns by charge sharing.
     - costs margin
     - 10 pF of MOS decoupling on the cascode line and 2 pF on the mirror line inside the core, and 20 pF more on the mirror line at the reference diode in the bias block (F6). The levels bench sets RANGE before the run.
     - Steps bench: the cascode line moves at most 4.0 mV at tt and 6.2 mV at ff_hot (row ``cascode_line``, 10 mV). Rangestep bench: code 11 settles 0.62 ns after leaving its old level when RANGE goes high at tt and at most 1.06 ns, and at most 0.77 ns when it goes low (stretch rows). The slow recovery of the first cut was the mirror line's (F6).
   * - R4
     - The buffer swing follows its load resistor, and the locked slow corners pair slow transistors with high resistors, so CI never sees slow transistors with low resistors.
     - costs margin
     - The LO budget is at least 0.2 V per side at every corner and crossing. Since F1 the buffer's tail is VDD less a Vgs across poly, so the swing is a ratio of poly resistors, and the buffer bench carries the drawn core's 161 fF a switch-gate line.
     - Row ``lo_swing`` at every corner: 0.256 V at tt and 0.217 V at ss_hot, with the buffer bench loading each gate line with the second cut's 165 fF. At the nine crossings (``make crossings`` of 2026-12-21, extracted core, tabled in ``doc/crossings.md``) the swing is 0.2003 V at its thinnest (ss, 125 C, 1.62 V, low passives), after the buffer's tail went from 60 to 62 copies. The first run of the crossings missed there, at 0.195 V. The tail headroom (0.306 V at least) and the steal window (0.170 V at least) hold at every crossing.
   * - R5
     - The balun loss was taken from the matched-source formula, while the DAC drives the tank with a current, so the loss was 1.94 dB and not 0.97 dB.
     - costs margin
     - The balun shows the port as 250 ohm across the primary, so the tank is 200 ohm with the 1000 ohm inductor loss.
     - Balun bench: primary Q 10.0, loaded Q 1.98, loss 0.96 dB.
   * - R6
     - A RANGE inversion planted inside the core also enters the simulations that the model takes its parameters from, so the model row could not see it.
     - costs a fault
     - The model's fault is RANGE inverted in the top level, outside the blocks that feed the model.
     - Fault ``range_inverted`` (a spare slice driver inverting RANGE ahead of every driver and the core in ``cells/rfdac.spice``) fails row ``model`` at every corner, 12.07 to 12.36 dB against 1 dB, while the model bench's block runs and the model are untouched.
   * - S1
     - Nothing set the DC level at the LO buffer's input. From a ground-referenced 50 ohm source at 0 dBm the pair's gates sit at 0 V with 0.32 V peaks, so the buffer is off and there is no carrier. A bench with a DC offset on the LO would hide it.
     - blocks the design
     - The buffer terminates each pin by 50 ohm to VSS, AC couples it through 1 pF to the pair's gate, and biases the gate from VLI, a pair-type diode in the bias block. The port table states that the LO needs no DC level.
     - Every bench drives the LO from ground-referenced 50 ohm sources. Row ``lo_swing`` and every whole-circuit row (levels, steps, pam4) at every corner.
   * - F1
     - The bias bench opened the steal window from a fixed 0.25 V crest, while the buffer gave 0.275 to 0.293 V at the slow corners. The window at the real crest was about 0.02 V at ss_hot, and code 00 was 42.4 dB down there. The buffer's swing followed the poly resistor and the common mode rose with temperature, so no common mode met both the window and the headroom at the slow corners.
     - costs a row
     - The bias bench takes the crest from the buffer, driven from 50 ohm at 0 dBm into a core at code 00, in the same deck. The buffer's tail is VDD less a Vgs across poly, so its swing follows VDD like the window. The common mode is an LO device at I/2 on a resistor share of VDD, so it falls with temperature like the LO pair's Vgs. This was the second attempt at both rows (the first cut was the first).
     - Rows ``steal_window`` and ``tail_headroom`` at every corner: window 0.157 V at ss_cold from a 0.218 V crest, headroom 0.319 V at ss_cold. Code 00 at least 50.0 dB down (ss_hot, levels bench).
   * - F2
     - tb/ctune.spice took the core's output capacitance from a small-signal deck that was not kept, so nothing could retune the balun for the drawn core, and a user had no figure for the core's output capacitance.
     - costs margin
     - The cout bench gives the core's capacitance across OUTP-OUTN at codes 11 and 00, and the ctune bench sweeps the tuning capacitance at code 11, high range, large signal. ``make ctune`` writes tb/ctune.spice from both, with a first line that says it is generated. The port table states the capacitance.
     - Cout and ctune benches at tt on the extracted core (``make ctune``, 2026-12-21, on the second cut of the layout): 169 fF at code 11 and 169 fF at code 00 against 75 fF on the schematic, tuning capacitance 0.470 pF against 0.564 pF. Row ``tuning`` at tt: the committed value is 0.0004 dB from the sweep's best.
   * - F3
     - Codes 01 and 10 lay about 2% of a step low at every corner but ss_hot, a shared mechanism and not matching.
     - costs margin
     - The separating bench (levelsplit) traced it to the outputs' common mode at 2f0, which the balun's uncoupled primary halves let swing and which reached the switch gates through the buffer's output impedance. A centre-tapped primary is one winding, so the benches' balun now couples its halves (k = 0.8) at the same differential reactance, Q and loss.
     - Levelsplit bench at tt on the uncoupled balun (``signoff sim``, schematic): -2.05% whole circuit, 0.13% with the outputs' common mode held. Stretch rows ``err*_typical_aim`` at tt: 0.31% and 0.36% high range, -0.16% and -0.14% low range, against 1%.
   * - F4
     - At code 11 the outputs swung from 1.39 to 2.18 V at 1.8 V, so at 1.98 V the off device of a conducting LO pair saw about 2 V from drain to source. Sign-off does not check device voltages.
     - costs reliability
     - The levels bench prints the largest drain-source and drain-gate voltage of any core device over both ranges, slices 0, 1, 4 and 5 probed as the extracted core names them. The kit on this machine states no voltage rating for its 1.8 V devices, so two stretch rows hold the figures to the supply's top, 1.98 V.
     - Rows ``device_vds`` and ``device_vdg``: 1.800 V and 1.816 V at tt, 1.979 V and 2.003 V at most (ff_cold). The range inverter is four times wider and two long bleeds hold its output a millivolt or two off the rails, which meets ``device_vds``. A steal gate dips 28 mV below VSS and RANGE rises 5.6 mV above VDD, and three recorded attempts on the drivers reached 1.9905 V at best, breaking the drivers' edge row, so ``device_vdg`` stands out of reach in ``signoff/pending`` (design notes). The devices on the outputs see at most 1.728 V, because the coupled balun (F3) holds the outputs' common mode.
   * - F5
     - The reference's cascode takes its gate from VCAS, which the PMOS copy of IREF makes, and that copy's gate is the reference node. The operating point finds the working state, but nothing showed that a supply ramp does.
     - costs a start-up row
     - The startup bench ramps the whole circuit's supply over 2 us with the reference rising alongside, and again with the reference arriving 1 us after the supply. It reads the core's current 1 us after both are up, against the working state.
     - Rows ``startup_with`` and ``startup_late`` at every corner, with EN rising with the supply: 99.976 to 100.000% and 99.996 to 100.004% of the working state, against 99 to 101%. The first bias's loop, with the IREF copy cascoded from VCAS, read 0.0004% on the same bench at ff_hot (design notes).
   * - F6
     - After a change from code 11 to code 01 the level fell by 1.35% of a step between 4 ns and 200 ns at tt, because a filter resistor left the mirror line recovering from the mirrors' overlap kick with a time constant near 20 ns.
     - costs accuracy
     - The mirror line is tied straight to the reference diode, with 20 pF of MOS gate on it.
     - Row ``drift`` at every corner, code 11 from the LO's start then code 01: 0.53% of a step at tt and 0.82% at ss_hot, against 1%. After code 00, code 11 rises for about 100 ns and misses that 1% (datasheet).
   * - L1
     - The VSS pin was one label at the left end of the core, and all 3.3 mA of mirror current returned along the array to it. On a resistance-and-capacitance extraction at tt, code 11, the mirror sources sat 2 to 8 mV above the pin, MSB over LSB read 2.0145 and the LSB current 1021 uA against 1085 uA. The capacitance-only view, which the core bench read, could only give exactly 2.000.
     - costs accuracy
     - The mirrors return through a VSS line strapped on met4 and met5 over 21 um (0.2 ohm end to end), labelled at both ends. The core's own configuration extracts resistance and capacitance and holds the unit ratio in both ranges to 2.000 within 0.5% (aim 0.2%) and the LSB current at tt within 1% of the schematic's 1085 uA.
     - Rows ``unit_ratio_high`` and ``unit_ratio_low`` on the rc extraction at tt, ss_cold and ff_hot: 2.0001 (high range) and 2.0003 to 2.0004 (low range), inside the 0.2% aim. The mirror sources sit 0.77 to 1.60 mV above the pin (``layout/return_drop.py`` on the rc netlist, fed from one end). Row ``lsb_current``: 1066.2 uA (-1.7%) at tt, missed and listed in ``signoff/pending`` after three recorded attempts. What remains is the slices' own source contacts, which the reference diode shares once the bias block is drawn (design notes).
   * - L2
     - The drawn order cancelled a linear gradient only, with second moments of 5, 53 and 85 for U0, U1 and U2, and the end dummies were LO devices alone, so the outer mirror, cascode and steal devices had no dummy neighbour.
     - costs accuracy
     - Slices in the order 5, 1, 9, 8, 0, 4, 6, 2, 10, 11, 3, 7: every unit's first moment is zero, and the second moments are 45 for U0 and 98 for U1 and U2 together, the closest that half-integer positions allow. A full dummy slice column stands at each end.
     - The unit ratios above, within 0.02% of 2.000 at the three corners. LVS of ``signoff/rfdac_core.toml`` with the dummy columns in the schematic.
   * - L3
     - Each slice's tail riser entered its line through one via2 cut carrying 275 uA, sized from the kit's limits at 90 C, and VDD was one 2 um met2 line pinned at one end carrying 3.3 mA at code 00.
     - costs reliability
     - At least two cuts on every via that carries a slice's current, VDD widened to 4.5 um and labelled at both ends, and a table of every current-carrying line and via against the kit's limits derated to 125 C.
     - The table in the design notes, from the cuts counted in the drawn layout: VDD fed from one end is the tightest item at 0.73 mA/um against 0.79 mA/um, and every other item is at 52% of its limit or less. DRC of ``signoff/rfdac_core.toml``.
   * - L4
     - The only taps near the LO rows were 0.42 um tap columns joined to VSS through about 1.6 kohm of local interconnect, and the VSS lines crossing them had no contact.
     - costs margin
     - Contacts where every VSS line crosses a tap column, a met1 strap up every column, and a tap ring round every LO row.
     - DRC and LVS of ``signoff/rfdac_core.toml``. No bench sees substrate bounce, because the extraction puts every body on an ideal VSS; this stays unmeasured.
   * - D1
     - The README and the datasheet gave the level errors under mismatch as within 0.77% of a step, the high range's code 10 alone. The low range, with one slice conducting per unit, spreads about twice as much (-1.05% for code 01 in that run).
     - costs trust
     - The mismatch figures are given per range, read from the run that the documents name.
     - README and datasheet: high range within -0.27% to 0.86% of a step, low range within -1.15% to 0.84% (``.ci/run`` on a fresh clone of 27e0753 (2026-12-21), 30 samples at tt).
   * - P1
     - With EN low and the reference on, a pin that is the mirror line is driven about 99 V above VDD by the benches' source, and clamping it low sinks the whole reference.
     - blocks the design
     - The pin reaches the reference diode and the mirror line through a transmission gate (an lvt NMOS in its own p-well with its body on the mirror line, and an hvt PMOS), and the mirror line is pulled to VSS in power-down. The power-down benches feed IREF from the start-up bench's PMOS mirror on a supply of its own.
     - Row ``pd_iref`` at every corner: 0.2 nA at tt, 0.17 uA at most (ff_hot). The pin rises to its source's compliance (1.8 V at tt).
   * - P2
     - The range bleeds drew 10 uA at tt and 27 uA at ff_cold, and toggling data through drivers that did not take EN switched about 270 uA.
     - blocks the design
     - Every driver is a NAND of its data, RANGE (VDD for slices 0, 4 and 8) and the drivers' enable, so the steal gates sit high in power-down. The bleeds' gates are EN and ENB. Every path from VDD in the bias block has a series switch at its top.
     - Row ``pd_supply`` with both data bits toggling, both ranges: 0.055 uA at tt, 1.70 uA at most (ff_hot), against 10 uA then. Since W2 the row holds 1 uA at every corner, and ``.ci/run`` on a fresh clone of ff12d81 (2026-12-21) reads 0.42 uA at most (ff_hot). Fault ``divider_switch_at_foot`` (the VCM divider's switch replaced by a pull-down at its foot) reads 275 to 491 uA over the corners and fails ``pd_supply``.
   * - P3
     - EN rising with code 11 applied lets the reference charge the mirror line with no diode until VCAS is up, so the line overshoots by about 100 mV and the core carries up to 1.6 times its current 170 to 190 ns after release.
     - costs a row
     - The drivers see EN through a delay of 210 kohm of poly into eight 10 x 10 um MOS gates, released at once when EN falls, so the burst goes to VDD through the steal devices. A short power-down did not get the full delay until W1's repair.
     - Rows ``wake`` and ``wake_overshoot`` at every corner: within 1% of code 11 413 ns after EN at tt and 543 ns at most (ss_hot), overshoot 0.05% at most, with the drivers released 329 to 538 ns after EN. Row ``shutdown``: 104.7 dB at tt and 100.9 dB at least (ss_hot), 60 dB down within 3 ns of EN's fall. Row ``startup_en`` (EN rising 1 us after the supply and the reference): 99.969% (ss_cold) to 99.999% of the working state.
   * - P4
     - At 915 MHz the buffer's gain rises from 0.86 to 0.98 and the crest by about 16 mV at ss_cold, where the steal window has few millivolts to spare.
     - costs margin
     - The 915 MHz buffer runs with three or four fewer tail copies, and the datasheet's 915 MHz symbol rate comes from measured transitions.
     - Open: it waits for the 915 MHz characterisation, which follows the drawn IP.
   * - P5
     - With the return pinned at both ends, its IR drop is a parabola, and a centred LSB sees a mean squared position of 0.035 against the MSB's 0.479, so the 1% systematic budget allows only a 4 mV peak.
     - costs margin
     - The order matches first and second moments (L2), and the return is budgeted at 4 mV end to end.
     - The mirror sources sit 0.77 to 1.60 mV above the pin with the strap fed from one end (``layout/return_drop.py``, design notes), and the unit ratios read within 0.02% of 2.000.
   * - M1
     - The model's code changes are about 1.4 times slower than the transistors', because the driver's delay became one exponential lag.
     - costs the model's use for the eye
     - Open: the model's edge repairs and a row on the worst transition of the model against the transistors follow the drawn IP.
     - Open.
   * - M2
     - With VDD at 0 V the model draws 6.44 mA, and with IREF at 0 V its pin sources 619 uA, where the transistors draw nothing.
     - costs the model in a user's simulation
     - Open: a diode law at IREF and the static and bit currents gated by VDD and EN follow with the model's repairs. Until then the model has no EN, and the model bench ties the transistors' EN high.
     - Open.
   * - M3
     - The model row's and the eye's worst picks are tested with equal values only.
     - costs a check
     - Open: the selections move into their own functions with tests of unequal values of both signs in both orders, with the model's repairs.
     - Open.
   * - D2
     - The datasheet lacks the port harmonics, supply power per corner, the inputs' capacitance and threshold, IREF's voltage over the corners, the outputs' allowed swing, the whole IP's area and pins, and what the IP does with the LO or IREF absent.
     - costs the IP's use
     - Open: the datasheet for integrators follows the drawn IP. The power-down figures are in the datasheet now.
     - Open.
   * - W1
     - Code 11, the LO running, EN low for 20 ns and high again. The bias lines fall almost to VSS, but the drivers' delay node falls only to 1.22 V because its 0.42 um reset needs about 100 ns, so the drivers are released within a few ns of EN's return while the reference recharges the mirror line before VCAS is up. The port envelope peaked 26 to 31% over the settled code 11 at tt. A node left just under the gate's threshold gives only part of the delay.
     - costs the overshoot row
     - The reset is 8 um wide and takes the delay node within 17 mV of VSS 5 ns after EN falls at every corner, so every power-down of 5 ns or more ends with the whole delay. A wake_short bench at every corner judges the core's summed current with the LO off after a 20 ns power-down and prints the release beside the release after a held one, and a wake_short_lo bench judges the port at tt with the LO resolved from 300 ns after EN rises. ``make shortpd-lengths`` runs 2 to 200 ns at tt and ss_cold outside CI (design notes).
     - Rows ``wake_short`` and ``wake_short_overshoot`` at every corner (``.ci/run`` on a fresh clone of ff12d81 (2026-12-21)): within 1% 418 ns after EN rises at tt and 567 ns at most (ss_hot), overshoot 0.002% at most, with the release after the 20 ns power-down within 0.2 ns of the held one's (412.5 against 412.6 ns at tt). Rows ``wake_short_lo`` and ``wake_short_lo_overshoot`` at tt: 414.2 ns and 0.03%. Fault ``delay_reset_weak`` (the old 0.42 um reset) fails ``wake_short_overshoot``: on the old circuit the bench read 24.0% at tt and 13.1% at ss_cold.
   * - W2
     - EN low at ff_hot drew 1.70 uA in the high range against 0.23 uA in the low range. The difference was the core's range inverter, 8 um of pfet_01v8 at L 0.15 with its gate at VDD in the high range, which EN does not reach.
     - costs margin
     - The range inverter's PMOS is 12 um of pfet_01v8_hvt, drawn under HVTP, for about its old drive, and the power-down supply row holds 1 uA at every corner.
     - Row ``pd_supply`` at every corner (``.ci/run`` on a fresh clone of ff12d81 (2026-12-21)): 0.055 uA at tt and 0.42 uA at most (ff_hot), against 1 uA. Rangestep bench: code 11 settles 1.05 ns after leaving its old level when RANGE goes high and 0.75 ns when it goes low at worst (ss_cold), as before. Row ``range``: 11.92 to 12.10 dB.
   * - W3
     - The LSB current on the core's resistance-and-capacitance extraction is judged against a schematic reference diode, which does not share the slices' source-contact drop, and with the return fed from one of its two VSS labels. It reads 1066.2 uA at tt against 1074 to 1096 uA.
     - costs a row
     - The row is judged on the whole IP's resistance-and-capacitance extraction (``signoff/rfdac_top.toml``, bench ``dc``), with the reference diode's fingers contacted as the mirror segments are and its ground (VSSM) joined to the mirror return, whose two ends the top straps to the VSS star. The core's configuration keeps its unit ratios and no longer holds the row, and its out-of-reach record came off the pending list.
     - Row ``lsb_current`` at tt on the whole IP (``.ci/run`` on a fresh clone of a717ab4 (2026-12-22)): 1079.25 uA against 1074.15 to 1095.85 uA, met by 5.1 uA. Rows ``unit_ratio_high`` and ``unit_ratio_low`` there: 2.0003 and 2.0003.
   * - W4
     - The buffer bench at ss, 125 C, 1.62 V with low passives read 0.1993 V of swing on the redrawn core, before any strap, and the buffer's output MIM put its bottom plate (about 25 fF) on the switch-gate line.
     - costs a row
     - The MIMs are turned round so that their bottom plate hangs on the buffer's drain. The buffer bench loads each output with the core's gate line and the top level's fixed strap load (W6), and the buffer is resized with the bias (W6).
     - Row ``lo_swing`` at every corner on the drawn buffer, extracted, its output MIMs' bottom plates on the drains (``.ci/run`` on a fresh clone of 1649bb8 (2026-12-21)): 0.262 V at tt and 0.224 V at least (ss_cold). ``make crossings`` on 800da88 (doc/crossings.md), every block extracted: 0.2125 V at its thinnest crossing (ss_cold_rclow), 12.5 mV over the row. The extraction puts 6.1 and 6.2 fF of the buffer's own wiring on GP and GN beside the strap's 30 fF.
   * - W5
     - ``make crossings`` on the landed work read a steal gate's falling edge at 150.56 ps at ff, 125 C, 1.62 V with high passives, against 80 to 150 ps. On the drawn steal line with a strap estimate the landed driver read 107.9 to 185.6 ps over the corners and crossings.
     - costs a row
     - The driver bench carries the drawn steal line (13.1 fF from the core's extraction) and 10 fF for the top level's strap. The driver is a taper of four inverters with its third stage split, one inverter for each output gate, and a 20 um and 32 um output stage behind the poly edge resistor.
     - Rows ``drv_rise`` and ``drv_fall`` at every corner on the drawn driver, extracted (``.ci/run`` on a fresh clone of 1649bb8 (2026-12-21)): 89.0 to 141.6 ps. ``make crossings`` on 800da88: 103.4 to 141.2 ps at the nine crossings. Steps bench: worst transition 0.75 ns at most.
   * - W6
     - With the strap's 30 fF on GP and GN the swing at the ss, 125 C, 1.62 V, low-resistance crossing needs more tail copies, and each copy takes about 3.2 mV off the steal window at ss_cold, while the bias bench loaded its buffer with no strap. 64 copies passed both with 0.2 mV and 1 mV to spare.
     - costs a row
     - One fixed strap load, 30 fF a line, in the buffer and bias benches (``tb/strap.spice``). The buffer has a 120 um pair and 113 copies of half the tail diode, whose Vgs falls faster with temperature and rises less with the current of a low-resistance corner, so the swing follows the window. A copy of the reference's mirror device takes the common-mode replica's current out of the divider, whose drop had moved VCM 18 mV with the resistor corner. Each bench prints its margin.
     - Rows ``lo_swing``, ``steal_window`` and ``tail_headroom`` at every corner with every block extracted (``.ci/run`` on a fresh clone of 1649bb8 (2026-12-21)): 24.2, 6.6 and 12.5 mV over their rows at worst (ss_cold). ``make crossings`` on 800da88: 12.5, 7.0 and 14.0 mV at worst (ss_cold_rclow, fs_cold_lv, ss_cold_rclow). At ss_cold the drawn buffer's larger crest took about 3 mV of the window, and merging the extracted fingers into copies of one finger, as Magic's netlist has them, about 4 mV more, because the kit gives a narrow instance a larger corner threshold shift than one wide device (design notes). Supply power at tt 18.72 mW against 24 mW. The drawn top holds GP and GN at 28.48 and 28.55 fF of strap, the benches' 30 fF within 10% (rows ``gate_strap_gp`` and ``gate_strap_gn`` of ``signoff/rfdac_top.toml``, ``.ci/run`` on a fresh clone of a717ab4 (2026-12-22)).
   * - W7
     - The buffer sinks 4 to 8 mA. If that current entered the mirror return at the centre of the core, with both ends pinned, the centre would rise about 15 mV and the centred low-range slices would lose 10 to 12% of their current, and the bias block's other branches would share the reference diode's ground. The capacitance-only views can't see it.
     - costs several rows, unseen
     - VSS is a star whose centre is the VSS pin, a met4 and met5 pad between the bias and the core. Only the core's mirror return (both ends) and the bias's reference ground (VSSM, which taps no substrate) reach it on met5, and the buffer, the drivers and the bias's other branches each reach it on a strap of their own (``layout/rfdac.py``). The whole IP's DC bench prints the unit ratios, the range step's DC current ratio and the drop across the mirror sources on its resistance-and-capacitance extraction.
     - Bench ``dc`` of ``signoff/rfdac_top.toml`` at tt (``.ci/run`` on a fresh clone of a717ab4 (2026-12-22)): unit ratios 2.0003 and 2.0003, range ratio 3.994, the mirror sources 0.21 mV apart and 0.48 mV above the reference diode's source on average. Magic merges every ground that taps the substrate into one net, so LVS can't see the star, which stands in the drawing (design notes).
