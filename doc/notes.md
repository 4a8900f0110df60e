# Design notes

Failures met while building the first cut, each with its cause and fix. Every figure is from the schematic. Where a note names the bench alone, the figure is from `signoff sim signoff/rfdac.toml BENCH --corner CORNER` on the design of that moment; the other figures are from the whole run that the README's results come from.

## Steal window too small at the slow corners

The first slice had a steal device twice the LO width (`nfet_01v8_lvt`, W = 16 um). The bias bench put its margin at -0.045 V at ss_cold, so a stolen slice's LO device conducted at the LO crest. The cause is the steal device's body effect: its source sits near 0.8 V, which lifts its threshold by about 0.15 V, and at 1.62 V the tail can't rise far enough. We widened the steal device to W = 48 um, which brings its Vgs down by about 0.1 V, and narrowed the switch-gate replica so that the tail keeps 0.3 V at the crossing. That was the first of the recorded attempts at the window and the headroom, and it left 0.138 V at ss_cold and 0.065 V at ss_hot for a 0.25 V crest, and 0.296 V of headroom at ff_cold. The second attempt, below, closes both rows.

## First bias wasted the tail's headroom

The first cascode-bias and replica diodes (W = 0.5 um) set VCAS at 1.58 V and the switch-gate common mode at 1.30 V at tt (bias bench), so the mirrors sat at 0.40 V of drain voltage and the tail at 0.45 V at the crossing. Both are headroom that the steal window needs. Wider diodes (1 um at L 0.5, 0.7 um at L 0.15) brought the mirrors to 0.28 V and the tail to 0.35 V at tt.

## Balun tuned for too much core capacitance

The balun's tuning capacitor was first set for 0.15 pF of core output capacitance across the primary. An AC run of the core with its switch gates at the common mode put the resonance at 2.59 GHz, because the core adds only about 0.08 pF. The tuning capacitor is now 0.57 pF (tb/ctune.spice), which brings the resonance to 2.45 GHz in that run.

## Driver edges spread over the corners

Inverter sizes tuned to a 115 ps edge at tt gave 78 to 178 ps over the corners in the driver bench, because the edge follows the transistors' drive. A series `res_high_po` between the last inverter and the steal gate makes the edge an RC set mostly by poly, which moves less than the transistors. In the whole run the edges are 83 to 142 ps over the corners.

## Driver bench without the LO pair

With only a current sink on the tail node, the tail fell to -0.5 V while the steal gate was low, so the steal device worked as a source follower and bootstrapped its own gate. The edges read 10 to 20% faster than in the core (driver bench). The driver bench now carries a stand-in for the LO pair at its crossing on the tail node.

## One wide buffer tail read high

A single `nf = 112` tail device carried 17% more than 56 copies of the two-finger bias diode (buffer bench), because the kit's model depends on the finger count. The buffer tail is written as 56 copies of the diode's own geometry.

## Bias loop with no current

The copy of IREF that feeds the PMOS mirror was first cascoded from VCAS, which that mirror itself makes. With VCAS at zero the copy carries nothing, so the loop had a state with no current. The copy is now a plain mirror device, so VCAS always starts.

## Slow settling after RANGE goes high

When RANGE goes from low to high, code 11 took 14.3 ns to settle at tt in the whole run of the first cut (rangestep bench). We first put this down to the cascode line, which recovers through the 100 uA bias diode against its 10 pF. The mirror line was the slow one: nine cascodes turning on step their mirrors' drains, and the filter resistor of the mirror line held the recovery near 20 ns, as after a code change (see the level drift note below). With the mirror line tied straight to the reference diode and decoupled there, code 11 settles in 0.56 ns at tt and at most 0.64 ns over the corners (rangestep bench, `signoff sim`, schematic).

## Bench traps in ngspice control blocks

Three bench faults were found on their first runs. A vector made with `let` belongs to the plot of its analysis, so the bias bench's operating-point figures had to be read back as `op1.NAME` after the DC sweep. A `dc` sweep takes only an independent source, so the swept switch-gate offset is a voltage source after the controlled one. `linearize` makes a new plot with only the vectors it names, so the steps bench measures the cascode line before it linearizes the port voltage.

## Delay-table runs stop at their last step

ngspice 45 stops the two delay transients of the table generator with "timestep too small" at exactly the stop time. The generator accepts that one message only when it comes at the stop time and the data reaches it. Every other failure is an error.

## Start-up bench: reference above the supply

The first start-up bench fed IREF from an ideal 100 uA source that rose with the supply. Before VCAS is up the reference's cascode carries nothing, so the source drove IREF to 7.3 V while the supply was at 0.9 V (startup bench, tt). A real reference can't lift its output above its own supply. The bench's reference is now a PMOS mirror from VDD, with the harness's 1 Mohm in parallel, and the ideal current sits only in the mirror's input.

## Start-up bench: LO unresolved after a late start

The start-up runs take steps of up to 10 ns while the supply ramps, and the LO starts 100 ns before the reading. ngspice kept steps near 7 ns for the first 50 ns of the LO (startup bench, tt), so the carrier was not resolved and the reading depended on where the steps fell. A breakpoint at the LO's start (a dummy PWL source) restarts the step small, and from there the LO runs at about 45 ps steps as in a run that starts with it.

## Start-up bench: ripple in the core current

The balun's centre-tap current carries the 2f0 of both outputs, about as large as its mean. Averaged over ten LO periods at 45 ps steps, the reading moved by about 0.5% with the position of the window's ends, so one run read 100.8% of the working state where the same waveform read 99.9% from a window one step shorter (startup bench, tt). The bench now feeds the centre tap through 1 ohm with 1 nF to ground, as a board would decouple it, and reads the DC current in the 1 ohm. Both cases then read within 0.02% of the working state at every corner (startup bench, signoff sim per corner).

## Start-up bench: the LO through the ramp

Resolving the 2.45 GHz LO costs about 200 s of CPU for each microsecond simulated, so a 2 us ramp with the LO running would take 10 to 17 minutes a corner. The start-up bench in CI therefore starts the LO 100 ns before each reading, in the working-state run too, so the reading compares like with like. The bench startup_lo (`make startup-lo`) runs the same cases with the LO from t = 0, outside CI. Its first run (tt and ss_cold, schematic, 2026-12-20, 15 minutes on two cores) read 100.003% and 100.002% at tt and 100.000% in both cases at ss_cold, against 100.01% and 99.999% to 100% from the startup bench, so the LO during the ramp changes nothing that the reading can see.

To check that the bench sees the failure it was built for, the startup run at ff_hot was repeated once by hand with the IREF copy cascoded from VCAS again, as in the first bias. The operating point still found the working state (3.27 mA), but both ramps left the core at 0.0004% of it.

## Tail headroom at the sf crossing

The first run of the crossings (`make crossings`, schematic, 2026-12-20) put the tail at the LO crossing at 0.253 V at sf, -40 C and 1.62 V, against the 0.3 V budget. The locked corners never pair slow NMOS with fast PMOS, and there the switch-gate common mode is at its lowest (1.06 V) while the mirror keeps 0.19 V. The same run misses the steal window at the ss and fs crossings by the amount already known at the locked slow corners. Both stand in the pending list. Their fix goes together, because the same common mode sets the tail headroom and the steal window.

## Steal window read at a fixed crest

The bias bench opened the steal window from a fixed 0.25 V LO crest, while the buffer gave 0.275 V at ss_cold and 0.293 V at ss_hot (buffer bench, first cut). The window at the real crest was about 0.11 V at ss_cold and 0.02 V at ss_hot, and code 00 was only 42.4 dB down at ss_hot (levels bench). The bench now runs the buffer from ground-referenced 50 ohm sources into a second core held at code 00, takes the larger crest above the gates' mean over the last two periods, and sweeps the stolen pair's gate from there, with the other gate at the trough.

## Switch-gate common mode and LO swing against the corners

The sum of the tail headroom and the steal window does not depend on the common mode. It is the stolen tail plus the LO device's leak Vgs, less its Vgs at I/2 and the crest. At the slow corners that sum was about 0.42 V against the 0.45 V the two rows need, so no choice of common mode could meet both. Two things were wrong. The buffer's tail came from IREF, so its swing followed the poly resistor and was largest at the slow corners, where the window is smallest. The common-mode replica ran at gm/ID 3.2, so it rose by about 35 mV from cold to hot while the LO device's Vgs at I/2 fell by about 50 mV.

The second attempt fixes both in the bias block. The buffer's tail diode is fed through 8.8 kohm of `res_high_po` from VDD, so the swing is a ratio of two poly resistors times VDD less a Vgs, which has nearly no tempco at that diode. The swing now follows VDD, and so does the window. The common mode is an LO device at the LO pair's I/2 density, stacked on a node held at a resistor share of VDD (4.5 kohm over 0.8 kohm, 0.34 mA), so that VCM less the LO device's Vgs is about 0.31 V at 1.62 V at both temperatures and larger at 1.98 V. The figures are in the table below (bias and lobuf benches, `signoff sim --samples 0`, schematic).

| Corner | Crest in code 00 | Tail headroom | Steal window | LO swing (lo_swing) | Common mode |
|---|---|---|---|---|---|
| tt | 0.251 V | 0.361 V | 0.343 V | 0.257 V | 1.194 V |
| ss_cold | 0.213 V | 0.319 V | 0.161 V | 0.223 V | 1.224 V |
| ss_hot | 0.216 V | 0.330 V | 0.177 V | 0.224 V | 1.165 V |
| ff_cold | 0.281 V | 0.392 V | 0.513 V | 0.290 V | 1.208 V |
| ff_hot | 0.267 V | 0.397 V | 0.562 V | 0.274 V | 1.155 V |

The crossings were run once on the bias and buffer benches, outside CI, with our own copy of the kit's corner headers. Slow transistors at 1.62 V with low resistors and capacitors give 0.205 V of LO swing, 0.306 V of tail headroom and a 0.193 V window at -40 C (0.316 V and 0.216 V at 125 C). Fast transistors at 1.62 V and 125 C with low resistors give 0.206 V of swing, 0.325 V of headroom and a 0.330 V window. Fast transistors at 1.98 V and -40 C with high resistors give 0.410 V and 0.471 V. The swing still moves about 8% with the resistor corner because the head resistance, the MIM coupling and the gate line's pole do not cancel. The low-resistor crossings are the thinnest points of both budgets.

## Level drift after a code change

After a change from code 11 to code 01 the level kept falling for tens of nanoseconds: 1.35% of a step between 4 ns and 200 ns at tt (drift bench). The stolen slices' mirror drains step up by about 65 mV, because the cascode at L 0.15 has strong DIBL, and the mirrors' overlap kicks the mirror line. A 2 kohm filter resistor sat between the reference diode and that line, which carries about 7 pF of mirror gates and MOS decoupling, so the line recovered with a time constant near 20 ns. Moving the reference's cascode gate off VCAS changed nothing (1.35% again), so VCAS was not the path. With the resistor removed the drift fell to 0.64% at tt but read 1.01% at ff_hot. With the line tied straight to the reference diode and 20 pF of MOS gate added on it, the kick is about a fifth of what it was and the drift is 0.41% at tt, 0.33% at ss_cold, 0.68% at ss_hot, 0.31% at ff_cold and 0.57% at ff_hot (drift bench, schematic). The bias block no longer has a separate mirror-line port, and the core's mirror line is the IREF net. The levels bench's code 01 error at tt moved from -1.75% to -2.05% of a step, which is the value that the separating bench finds too.

## Systematic level error from the outputs' common mode

Codes 01 and 10 sat about 2% of a step low at tt in the high range. The separating bench (levelsplit) runs the levels sequence on eight copies of the circuit at once and gives the high-range errors of codes 01 and 10 in percent of a step at tt:

| Copy | Code 01 | Code 10 |
|---|---|---|
| whole circuit, balun | -2.05 | -2.06 |
| switch gates copied from a buffer whose core stays at code 11, balun | -0.01 | 0.01 |
| buffer, outputs held at VDD | -0.60 | -0.60 |
| copied gates, outputs held at VDD | -0.08 | -0.10 |
| copied gates, 100 ohm from each output to VDD | 1.12 | 1.16 |
| buffer, 100 ohm from each output to VDD | 1.08 | 1.22 |
| whole circuit, balun, outputs' common mode held by 10 ohm | 0.13 | 0.17 |
| whole circuit, balun, switch gates' common mode held by 10 ohm | -1.05 | -0.99 |

The error comes through the LO path and needs the balun. The pairs' currents carry a large common-mode part at 2f0, and the balun's two uncoupled primary halves show it about j50 ohm, so the outputs swing in common mode at 2f0 in proportion to the code. That swing reaches the switch-gate lines through the LO pairs' and neutralisers' overlap, and the buffer's output impedance lets the gates follow it. With the outputs' common mode held, the error is gone. With the gates held stiff at their code 11 waveform, it is gone too. The tank's tuning with code and the junctions' nonlinearity are not the cause: with copied gates and the balun they give 0.01%, and the 1.1% behind a plain resistor appears only where the outputs carry harmonics. Two attempts at a fix inside the IP did not reach 1%. A buffer with 0.6 of the load resistance at 1.67 times the current gave -1.20% and -1.25% (levels bench, tt, a private copy), for about 4 mW more. Data-switched MOS loads on the gate lines, to keep their load constant with code, gave -1.79% and -1.92% at two sizes. The fix lies either in the load, a balun whose centre tap holds the common mode at 2f0 as a real centre-tapped transformer does, or in a switch-gate drive much stiffer than the buffer. A private copy of the balun with its two primary halves coupled at k = 0.8, at the same differential reactance and loss, gave -0.02% and 0.03% in the high range and -0.15% and -0.23% in the low range, with code 11 at -3.34 dBm (levels bench, tt, schematic). A real centre-tapped primary is one winding, so its halves are coupled, and the uncoupled model was the fault. The benches' balun (tb/balun.spice) now couples its two halves at k = 0.8, with the primary's differential reactance, Q and loss unchanged (balun bench: Q 10, loaded Q 1.98, loss 0.96 dB, 6 ohm of common-mode impedance at 2f0). On the schematic the levels bench then gives -0.03% and 0.01% in the high range and -0.16% and -0.25% in the low range at tt (`signoff sim`, 2026-12-20). A user's balun must hold the outputs' common mode at 2f0 in the same way, which the datasheet says. The levelsplit bench now runs on the coupled balun, and its uncoupled figures above are from the run before the change.

## False start of the coupled balun in the low-range runs

Once the balun's primary halves were coupled, the levels bench at ff_cold printed 2.57 V drain-source in the low range (device_vds row), while the high range gave 1.98 V. The low-range transient started from a false operating point, with OUTP at 0.40 V and the inductor's two ends 1.6 V apart, and rang up to 3.2 V in its first nanosecond. A four-line deck showed the cause: in ngspice 45 a second `tran` after `alter` starts coupled inductors from a wrong solution. The levels and steps benches now set RANGE by a parameter, `alterparam` and `reset` between the two ranges, which gives 1.98 V in both ranges at ff_cold (levels bench, `signoff sim`, schematic).
## Layout of the core

The core is drawn by `layout/rfdac_core.py` (`make layout`). Each row of fingers has its source strips running down and its drain strips and gate contacts running up to horizontal met2 lines, so a line that two rows share is met by metal from both sides. The first cut of the script met three DRC failures and three wiring problems, noted below.

### Strips from two rows on one line

The mirror drains and cascode sources both land on the slice's mid line, and the same holds for the tail line, the main VSS line and VDD. Strips from the row below and the row above ran across the whole line at unrelated x positions, so where two of them came closer than 0.14 um they broke the met1 spacing rule (m1.2), and their via cuts overlapped into oversized vias (via.1a_b, via.2). Shared lines are now 0.8 um wide (or the 2 um supply lines), and each side's strips stop 0.07 um short of the line's middle with their own vias, so the two sets never meet.

### Tap contacts at the junction of two taps

The substrate tap under the main VSS line meets a tap running up each column gap. Their contacts crowded each other at the junction (licon.2), and 0.4 um of tap left 0.115 um around a 0.17 um contact where Magic asks for 0.12 um (licon.7). The taps are now 0.42 um wide and the column contacts start 0.5 um clear of the row. The tap row's own vias also overlapped the vias of the strips that cross it, so the tap row has none and is joined to VSS through those strips.

### Output lines with unequal loads

In the first extraction OUTN was the outermost line, with OUTP between it and a VSS shield, so OUTP carried 49 fF to VSS against 38 fF on OUTN. VSS lines now run on both outer sides of each pair, so the two lines of a pair extract within 0.5 fF of each other.

### Code 11 compressed by the outputs' capacitance to VSS

With a VSS line between OUTP and OUTN as well, each output carried 73 fF to VSS, and the levels bench at tt put err10_high at +4.0% against -1.7% on the schematic. Code 11 came out about 1.5% low against codes 01 and 10, while the low range stayed near -1.3%. In a copy of that extracted netlist with only the outputs' capacitors to VSS taken out, err10_high went back to -1.1%. Retuning the balun instead (ctune 0.47 pF against 0.57 pF) raised p11_high by 0.3 dB and left err10_high at +4.5%, so the balun's tuning is not the cause. Capacitance between OUTP and OUTN does much less harm, so the outputs now run side by side with no VSS line between them and 1 um from the VSS lines outside. They extract 49 fF each to VSS and 47 fF between them, and err10_high is +0.34% at tt (`signoff sim signoff/rfdac.toml levels --corner tt`).

### Cascode line moved by the tail wiring

The steps bench at ff_hot put the cascode line's largest excursion in the high range at 10.3 mV on the extracted core, against 5.3 mV on the schematic and a 10 mV limit. About 50 fF of wiring coupled the twelve tail nodes into VCAS and VCASR, which RANGE joins in the high range. The cascode's gate contacts sat between its tail drain strips, and the tail line ran 0.3 um from VCASR. The decoupling row's DCAS and DMIR lines also ran side by side for 174 um, with 19 fF between them. The cascode and mirror rows now take their gate contacts beyond the ends of the row, and VSS lines separate the tail line from VCASR and DCAS from DMIR. The tail nodes then couple 16 fF into the two lines, VMIR couples 4 fF into VCAS, and the excursion at ff_hot is 7.3 mV.

## LO swing with the drawn core's switch-gate lines

The buffer was sized against 30 fF of wiring on each switch-gate line. The drawn core extracts 161 fF a line, and the buffer bench with that load gave 0.200 V of swing at ss_cold against the 0.2 V budget. The buffer's tail went from 56 to 63 copies of its diode, which gave 0.223 V, but the bias bench then put the steal window at ss_cold at 0.151 V, because the crest grows with the swing. At 60 copies the swing is 0.212 V at ss_hot, the least of the five corners, and the window 0.160 V at ss_cold (buffer and bias benches, `signoff sim`, extracted core, 2026-12-20). The buffer bench now carries the extracted 161 fF a line. The crossings then missed the swing at two hot 1.62 V crossings with low passives, 0.195 V with slow and 0.1999 V with fast transistors (`make crossings`, 2026-12-20). At 62 copies the swing there is 0.2003 V and 0.2057 V, and the window 0.156 V at ss_cold and 0.170 V at its thinnest crossing (`make crossings` and `make signoff`, 2026-12-21), so both hold with a few millivolts to spare. A larger swing at the slow corners needs a structural change (a steal device with a lower Vgs, or LO devices whose leak threshold sits further above their Vgs at I/2), not more current.

## Balun retuned for the drawn core

The balun's tuning capacitance was set for the schematic core's 75 fF across the primary. The drawn core has 169 fF at code 11 and at code 00 (cout bench, tt, extracted), because each output carries about 200 fF of wiring. Left at 0.564 pF, the tank sat low and code 11 lost 0.34 dB (ctune bench, tt, extracted). `make ctune` sweeps the tuning capacitance at code 11 in the high range and writes tb/ctune.spice, which now holds 0.470 pF, and the row `tuning` holds the committed value within 0.1 dB of the sweep's best at tt.

## Benches slow on the extracted core

With the drawn core extracted, the first whole run of `make signoff` had not finished after 42 minutes, where the schematic's took 7.6 minutes, and the bias bench alone took about 6 minutes of CPU a corner. Magic's netlist has every finger as its own transistor, 774 of them against the schematic's 93, and a shunt of 1e12 ohm on every node (no more gmin stepping) changed nothing. `make extract` now writes a copy of the extraction with the parallel fingers of each device merged into one instance with the total width, nf and the summed junction areas (layout/merge_fingers.py), 70 transistors with every wiring capacitor kept, and the benches simulate that copy (`extracted` in tb/rfdac.benches.toml, which signoff matches against the schematic). The levels bench at tt then takes 31 s and gives code 11 within 0.01 dB and the level errors within 0.03% of a step of the finger-by-finger netlist. Code 00 in the low range reads 62 dB against 67 dB, far above its 30 dB row. The whole CI run takes 11 minutes on 8 cores.

## Drain-swap fault no longer matched the drawn core

The planted drain-swap fault patched only cells/rfdac_core.spice. Once the benches simulate the extracted core, the patched schematic no longer matched the layout, so every levels run of the fault copy stopped with "not an extraction of this cell" and the fault check failed for want of a figure (CI run on 1ac8f36, 2026-12-20). The designer's slip is now planted in the schematic and the layout script alike, and the fault entry rebuilds with `make extract`. The copy then matches its own layout and err10_high reads -19.7% of a step at tt.

## Tuning target stopped on its own row

`make ctune` first stopped before writing tb/ctune.spice whenever the tuning was off, because `signoff sim` exits non-zero when the tuning row misses, which is exactly when a retune is needed. The target now keeps the bench's output and goes on only if the sweep printed its figures, and the writer reads the sweep's waveforms itself, so a failed simulation still stops it.

## Model read low by the pairs' conductance at balance

The first model took the conductance across the outputs from an AC run of the core with its switch gates at the common mode, 0.38 mS at tt. There both devices of every pair are half on, while a switching pair spends most of each period with one side off and its source on the cascode. The model bench read the model 0.28 dB low at tt and 0.87 dB low at ss_cold (`signoff sim signoff/rfdac.toml model`, five corners, 2026-12-21, model against the transistors with the core extracted, as in every model figure below). The LO block run now holds OUTP 20 mV above VDD and OUTN 20 mV below while the LO switches, and takes the conductance from the change in the mean output currents, 0.13 mS at tt. The largest error then fell to 0.61 dB, at ss_hot (same command).

## Model read low at the slow corners: the buffer limits

With the buffer modelled as a gain with one pole, the switch gates got a pure sinusoid, and the model still read 0.4 to 0.6 dB low at ss_cold and ss_hot, more at code 01 than at code 11. The buffer is a pair that limits, and its output carries a third harmonic of 9 to 10% at the switch gates (the model bench's LO block run, schematic buffer into the extracted core, every corner), so its zero crossings are steeper than those of its fundamental alone and the LO pairs switch harder. Where the swing is small against the pairs' switching voltage, at the slow corners, the shape matters most. The model's buffer is now a tanh limiter, fitted to the third harmonic before the pole, and the pole moves with the share of slices conducting, fitted from a second run at code 00, because a pair whose tail is stolen loads the gate lines less. The model bench then read 0.07 to 0.48 dB at the five corners (`signoff sim signoff/rfdac.toml model`, 2026-12-21, buffer at 60 copies).

## Model and the tail's class-C current

After the buffer's tail went to 62 copies, the whole run read the model 0.60 dB high at tt (`make signoff` on 316ea7e). The model's tail term was the linear C_T d|v|/dt of the plan, and it was the largest term of all: with it taken out the model read 1.85 dB low at tt (the model deck of that run, rerun by hand with c_slice at zero). In the LO block run at tt (schematic buffer into the extracted core, same run and again in make signoff on b2d130e) the pairs deliver 4.90 mA at the carrier across OUTP and OUTN from 3.25 mA of tail current, more than the 4.14 mA of ideal hard switching, and the excess is in phase with the switched current. A linear capacitive term gives only a quadrature part, so no tail capacitance fitted it (a fit to the pairs' current in the LO block runs left 15 to 17% unexplained at every corner, and a capacitance taken from the tail's swing at 2f0 put ss_hot at 0.96 dB in `signoff sim signoff/rfdac.toml model`). The tail charges quickly through the conducting device as the LO rises, but falls only as fast as the mirror discharges it, so the pairs run partly class C, and their current bunches near the LO's peaks.

The model now holds each bit's tail node as a state. Its devices are exponential in their gate-source voltage with the DC split's slope, so the split at DC is the tanh of the switching voltage, and the tail's charge balance gives the asymmetric slewing. The tail capacitance is the small-signal one, from the AC run of the core with the drivers holding the steal gates. The model bench then reads 0.03 dB at tt and 0.31 dB at most, at ss_hot (`signoff sim signoff/rfdac.toml model`, five corners, and the same in make signoff on b2d130e).

The first run of that model found no operating point at ss_cold and ff_cold. Before the operating point is found the IREF pin starts at 0 V, where the mirror copy read negative, and a stolen bit's tail equation was a million times smaller than its neighbours, which ngspice took for a singular matrix. The copy is now floored smoothly at zero and each tail's equation is divided by its current.

## Ideal DAC stopped on a singular matrix

The eye bench's ideal DAC first carried the core's output capacitance as one capacitor across OUTP and OUTN. Its transient stopped at 1.96 us (the eye bench at tt, run by hand in its folder) with "timestep too small" after a singular matrix at OUTN, the same place at three sharpness settings of its switching, because nothing but the balun's ideal transformer held the outputs' common mode. The capacitance is now two capacitors of twice the value, one from each output to ground, which gives the same capacitance across the primary.

## Eye ratio above one

The first eye bench compared the model with an ideal DAC of the same unit currents and read a ratio of 1.27 at tt (`python3 -m meas.model eye` on the tt header and extracted netlist of a `signoff sim` run, 2026-12-21, model with the first linear tail term). The tail capacitance's current comes through the conducting side of each pair, so it adds a component at the carrier in quadrature with the switched current, and the circuit delivers about 1 dB more than hard switching of the DC currents would (model, -3.56 dBm full scale, against -4.62 dBm from the ideal DAC). The ratio then mixed output power with eye closure. Code 11 is now held for 16 ns before the pattern, and the ideal DAC's detector output is scaled to the model's full scale there, so the ratio shows only how far the eyes close.

## Control-block traps in the model decks

Two more ngspice traps met in the model bench's decks. `{vdd}` in a control block is looked up as a vector of the current plot, which after `linearize` holds only the vectors it names, so `alter` of a source to `{vdd}` failed in the LO run; the steal lines now come from a controlled source whose gain is altered. A node named `gnd` is ground in ngspice, which made a gate drive named so a shorted controlled source.

The model bench's first transistor run stopped with "Cannot read environmental variable ROOT": the command bench writes its own decks, and ngspice expands `$ROOT` in the includes of an included file (tb/harness.spice) from the environment, which signoff sets only for its own decks. meas.model now runs ngspice with ROOT in its environment. The first model also failed to compile, because OpenVAF reserves `split` and `slew` as Verilog-AMS keywords, so those names were changed.

## Range switch widened in the layout

The first layout of the four-times wider range inverter failed DRC: its NMOS, grown to two fingers at the same place, came within 0.38 um of the transmission gate's NMOS across their NSDM (`signoff run signoff/rfdac_core.toml`, 2026-12-21). The inverter's NMOS moved 0.2 um to the left, the PMOS bleed went inside an n-well widened to the moved n-tap, and the NMOS bleed outside it. DRC is clean and LVS matches in make signoff on b2d130e.

## Crossings marked the aims at typical

The crossings table marked the aims of 1% of a step at typical as missed at the hot 1.62 V crossings (1.7 to 2.3%, `make crossings`, 2026-12-20 and 2026-12-21), and the pending list carried them. Those rows are set at tt alone and hold there (0.25% and 0.32%). crossings/collect.py now leaves rows set at named corners out of the judgement at a crossing, and keeps their figures in the table.

## Device voltages at the supply's top

The stretch rows `device_vds` and `device_vdg` hold the largest drain-source and drain-gate voltage of any core device to 1.98 V, the top of the supply, because the kit on this machine states no rating for its 1.8 V devices. At ff_cold a device with its terminals on the two rails sees exactly 1.98 V while everything is static, so each row misses by the largest excursion of a rail-held node past its rail. On the extracted core at ff_cold those are a steal gate 28 mV below VSS (device_vdg, 2.008 V), the RANGE input 5.6 mV above VDD on the bench's 1 kohm drive (1.986 V across the range inverter's gate), and the range inverter's output 3.4 mV below VSS in the high range (device_vds, 1.983 V). A stronger hold or more capacitance only shrinks the excess. A node held a little off its rail by more than its ripple is the only way under the bound.

Three attempts were made on each row at ff_cold (`signoff sim signoff/rfdac.toml levels` and `drv`, private copies of the design, 2026-12-21). The driver attempts ran with the core extracted, the range-inverter attempts on the schematic core.

| Attempt | Change | Figure | Side effects |
|---|---|---|---|
| vdg 1 | 9 fF MIM on each steal line, edge resistor 5.8 to 4.2 um long | 2.0059 V, steal line 25.9 mV below VSS | edges 82 to 148 ps |
| vdg 2 | 34 fF MIM, output inverter 2.5 times wider, edge resistor 2.65 um | 1.9933 V, 13.3 mV below VSS | edges 81.5 to 149 ps, drivers' current doubled, 40 to 80 ps more delay |
| vdg 3 | 76 fF MIM, both inverters larger, edge resistor 1.2 um | 1.9905 V, 8.4 mV below VSS | fall edge 78.4 ps at ff_cold, below the drv_fall row |
| vds 1 | range inverter four times wider (schematic core) | 1.9805 V | none |
| vds 2 | as 1, with 67 fF of MOS capacitance on the inverter's output to each rail (schematic core) | 1.9805 V | none, the capacitance barely helps |
| vds 3 | as 1, with two 4 um long bleed devices that hold the output a millivolt or two off the rail (schematic core) | 1.9794 V | 9 uA in the high range and 27 uA in the low range |

The capacitance on a steal line divides the tail's coupling down, but the driver's edges must stay within 80 to 150 ps over the corners, so the slowest edge can be at most 1.875 times the fastest. The poly edge resistor keeps that ratio at 1.71 today, and the added capacitance moves the edge onto the transistors (1.83 in attempt 2, 1.88 in attempt 3). Holding each steal line above VSS by a bleed would take about 30 uA per driver, 0.36 mA in all, and the RANGE input's own excursion still sets a floor of about 1.986 V. So `device_vdg` stays unmet at 2.008 V as built, with its three attempts recorded in the row itself. Attempt vds 3, with the PMOS bleed at twice the width for the drawn core's stronger coupling into the inverter's output, is now in the core and its layout, and gives 1.979 V at ff_cold (make signoff on b2d130e, extracted core).

## Second cut of the core layout

The second cut of `layout/rfdac_core.py` (35aa6d6) redraws the core for DC accuracy and current density. The slices stand in the order 5, 1, 9, 8, 0, 4, 6, 2, 10, 11, 3, 7 between two full dummy columns, the mirrors return their current through a VSS line strapped on met4 and met5, and the substrate taps are strapped and ring every LO row. The core's own sign-off (`signoff/rfdac_core.toml`) now simulates Magic's resistance-and-capacitance extraction, while `make extract` keeps the capacitance-only view, with its fingers merged, for the whole-circuit benches. Signoff's LVS drops shorted dummies from both netlists (the netgen netlists of `signoff run` hold 94 devices each and none with every terminal on one net), so the dummy columns would match without `rfdac_dummy` in the schematic, which carries them all the same.

### Current density at 125 C

The kit on this machine states its limits only in the hd library's technology LEF (DCCURRENTDENSITY AVERAGE), at Tj = 90 C, and gives none for li1 or licon. We derate every limit from 90 C to 125 C by Black's equation at equal lifetime, J(125 C) = J(90 C) exp(-(Ea/nk)(1/363 K - 1/398 K)), with a current exponent n = 2 and Ea = 0.9 eV, because the kit gives neither. The factor is 0.28. Each slice carries 275 uA, 25 uA a mirror or cascode finger and 11.5 uA a steal finger, and each LO device 137 uA on average at code 11 (also with no LO, both gates at the common mode). Code 00 and code 11 can each be held indefinitely, so the table takes the larger of the two.

| Line or via | Drawn | Current | Density | Limit at 125 C |
|---|---|---|---|---|
| mcon, mirror source or drain strip | 11 cuts | 50 uA | 4.5 uA a cut | 101 uA a cut |
| mcon, cascode strip | 3 cuts | 50 uA | 17 uA a cut | 101 uA a cut |
| mcon, LO source or drain strip | 6 cuts | 69 uA | 11 uA a cut | 101 uA a cut |
| met1 strips, 0.26 um | | 69 uA at most (LO source) | 0.27 mA/um | 0.79 mA/um |
| via1, mirror source strip to the mirror return | 2 cuts | 50 uA | 25 uA a cut | 82 uA a cut |
| via1, mirror drain and cascode source strips to the mid line | 2 cuts | 50 uA | 25 uA a cut | 82 uA a cut |
| via1, cascode drain and steal source strips to the tail line | 2 cuts | 50 uA | 25 uA a cut | 82 uA a cut |
| via1, steal drain strip to VDD (code 00) | 6 cuts | 23 uA | 4 uA a cut | 82 uA a cut |
| via1, LO source strip to the LO tail line | 2 cuts | 69 uA | 34 uA a cut | 82 uA a cut |
| via1, LO drain strip to OUTP or OUTN | 6 cuts | 69 uA | 11 uA a cut | 82 uA a cut |
| tail line, met2 1.5 um | | 275 uA | 0.18 mA/um | 0.79 mA/um |
| LO tail line, met2 0.8 um | | 275 uA | 0.34 mA/um | 0.79 mA/um |
| tail link, met3 0.8 um | | 275 uA | 0.34 mA/um | 1.92 mA/um |
| via2, tail link into the LO tail line and the tail line | 4 and 6 cuts | 275 uA | 69 and 46 uA a cut | 135 uA a cut |
| via2 and via3, return stacks (three a slice) | 10 cuts each | 92 uA | 9 uA a cut | 135 uA a cut |
| mirror return strap, met4 and met5 over 21 um, fed from one end | | 3.3 mA | 0.16 mA/um | 1.92 mA/um (met4) |
| via4, met4 to met5 | 1085 cuts | 3.3 mA | 3 uA a cut | 700 uA a cut |
| VDD, met2 4.5 um, fed from one end (code 00) | | 3.3 mA | 0.73 mA/um | 0.79 mA/um |
| OUTP and OUTN, met2 2 um, each half to the middle (code 11) | | 0.83 mA | 0.41 mA/um | 0.79 mA/um |

VDD is the tightest item, at 92% of its limit if the assembly feeds it from one end only, and everything else is at 52% or less. The licon cuts carry 4.5 to 17 uA each, for which the kit states no limit.

### Drop of the mirror return

`signoff extract signoff/rfdac_core.toml rfdac_core`, then `python3 layout/return_drop.py build/extracted/rfdac_core.spice` (run once on 35aa6d6, outside CI), solves the extracted VSS network (43,567 resistors) with each mirror finger sinking its share of 268 uA a slice, the schematic's slice current at tt, and the port held at 0 V. The mirror currents do not depend on the code, so this is also the drop at code 11. The mirror sources sit 0.77 to 1.60 mV above the pin, 0.82 mV end to end over the 132 finger sources and 0.30 mV between the slices' means. The return line itself (the met2 line under the mirrors and its strap) sits 0.09 to 0.56 mV above the pin. The rest lies in each finger's own contacts, mostly the 11 licons of a source strip at 185 ohm a cut in the kit's Magic extraction. A core bench with a loop that released each slice alone from code 00 gave slice currents of 262.81 to 263.53 uA at tt, a spread of 0.28% (0.31% at ss_cold, 0.24% at ff_hot, `signoff run signoff/rfdac_core.toml -j 3` on 35aa6d6). That loop took the core's sign-off from 9 to 26 minutes, most of it at ss_cold, so the committed bench leaves it out.

### One VSS label in the extraction

Magic's resistance extraction holds a port at a single point. In the flat GDS that signoff hands to Magic (`signoff extract signoff/rfdac_core.toml rfdac_core`, first run with VSS labelled at both ends) only the left label remained, so the extracted return is fed from one end, while the assembly will tie both. The first strap, 10 um of met4, was sized for both ends and let the mirror sources rise 1.0 to 2.6 mV above the pin (`layout/return_drop.py` on the netlist of the first core run on the rc extraction, `signoff sim signoff/rfdac_core.toml core --corner tt`). The strap is now met4 and met5 over 21 um, 0.2 ohm from end to end, which keeps the return within budget from one end.

### LSB current short on the rc extraction

The first rc run gave an LSB current of 1045.8 uA at tt against 1071.9 uA for the schematic core on the same bias (the same command with and without `--schematic`). With the wider strap it is 1052.2 uA (-1.84%, `signoff run` on 35aa6d6), and the unit ratios are 2.0001 to 2.0004 at all three corners. Single operating points of private copies of the first rc netlist, with the resistors of chosen nets set to 1 uohm, read 1071.6 uA with every resistor shorted, 1066.2 uA with VSS shorted, 1068.8 uA with VSS and the mid nodes shorted and 1069.4 uA with VSS and the tail nodes shorted. The mirror sits near the edge of saturation, so the resistance of the mid and tail nodes, mostly the cascode's and LO pair's contacts, costs about 0.55%, and the licons of the mirror sources about 1% more, on top of the 0.4% of the return wiring that remains. A drawn reference diode in the bias block runs at the same current a finger and would carry nearly the same contact drop, but the benches simulate the bias as a schematic. So the row `lsb_current` (within 1% of 1085 uA) is missed at 1052.2 uA, and with the bias block's LSB current restored to 1084.8 uA it would read about 1065 uA, still short. By our estimate, double licon columns on the mirror sources would recover about 0.4% for 2.1 um more a column, which lengthens the switch-gate and output lines by 12%.

With the bias block's working point restored (LSB current 1084.8 uA on the schematic core), the drawn core reads 1066.2 uA at tt, -1.72% (`signoff sim signoff/rfdac_core.toml core --corner tt` on f1073b0). A third attempt gave the inner sources of the mirror and the cascode two contact columns each, so a mirror source strip holds 22 licons and a cascode source strip 6, with two columns of mcon and via1 above them. The columns stood 0.2 um apart, not at the minimum 0.17 um, because Magic merges cuts at the minimum spacing into one contact, places its node at the centre and adds the diffusion out to it. On a test pair of 4 um fingers in the same rc extraction, the shared source read 21.7 ohm with one column, 14.4 ohm with two merged columns and 11.8 ohm with two columns apart. The slice pitch grew from 17.5 to 19.35 um and the core to 274.1 x 57.8 um, and the LSB current at tt rose to 1071.3 uA, 1.24% below the schematic core, so the row was still missed (`signoff run signoff/rfdac_core.toml -j 3` on 049e708, a branch that was not merged). DRC was clean, LVS matched, the dropped-via fault was caught and the unit ratios were 2.0002 to 2.0003 at all three corners. Shorting the resistors of one kind of net in that netlist gave 1081.4 uA for VSS, 1072.6 uA for the mid nodes and 1073.3 uA for the tail nodes. About half of what VSS still cost lay in the 11 licons of each column, which a 4 um finger cannot grow, and a quarter in the strap, which the extraction feeds from its left label alone. More contacts in private copies did not close the gap:

| On top of the third attempt | LSB current at tt |
|---|---|
| two columns on the cascode's inner drains (A) | 1071.7 uA |
| A, and three columns on the mirror's inner sources (pitch 21.2 um) | 1072.8 uA |
| A, and two columns on the mirror's inner drains and the LO devices' inner sources (pitch 21.2 um) | 1071.8 uA |
| three columns on both sides of the cascode | 1072.0 uA |

The third attempt is not in the design. It widens the core by 10% and adds 3.6 fF to each switch-gate line, which costs the LO swing about 0.7 mV where the thinnest crossing had 0.3 mV to spare, and it buys no accuracy on the chip. The reference diode in the bias block runs 25 uA a finger like the slices' mirrors, so once both are drawn with the same contacts their drops cancel, and slices with more contacts than the diode would read high instead of low. The row `lsb_current` therefore stands in `signoff/pending` at 1066.2 uA, out of reach after three attempts, until the bias block is drawn and the core's DC rows can be judged against a drawn reference.

### Dummy mirrors left floating

The first draw of the dummy columns took the dummy mirror's gate strips into a mid piece that stopped at the end of the diffusion, so the gate vias landed on nothing. DRC reported m2.4_a and met2.5 at the dummies' gate contacts, for example (1.01, 24.79), and LVS two unmatched nets at (0.71, 23) and (228.21, 23), 58 nfet_01v8 against 56 (`signoff run signoff/rfdac_core.toml --only drc,lvs`). The dummy's mid piece now reaches 0.8 um beyond the row.

### Oversized via2 under the dummies

The same run reported via2.1a_b at the dummy columns' centres, for example (236.25, 16.5). The dummy's VSS riser dropped a single column of via2 onto the mirror return exactly where a return stack has its two-column array, and the overlapping cuts merged into oversized ones. The riser no longer vias into that line, and the stack's met3 joins the two.

### Capacitance-only view for the benches

With `rfdac_core.toml` on "rc", `signoff extract signoff/rfdac.toml rfdac_core` does not extract Magic's capacitance-only view. That configuration gives the core `extracted = build/extracted/rfdac_core.merged.spice`, so signoff copies the project's merged netlist and fails when it is absent, as on a fresh clone. The core configuration's parasitics now come from a [vars] entry, and `make extract` runs `signoff extract signoff/rfdac_core.toml -D view=c rfdac_core` before the finger merge (896 transistors merged into 75, with the 389 capacitors and their 1646 fF unchanged).

### Whole circuit on the second cut

On the merged capacitance-only extraction of 35aa6d6, with the bias block as committed (LSB current 1071.9 uA on the schematic core), the levels bench at tt gives -3.37 dBm at code 11 in the high range, a range step of 12.03 dB, codes 00 68.9 dB and 63.3 dB down, and level errors of 0.11%, 0.70% and 0.75% of a step in the high range and 0.21%, -0.07% and -0.06% in the low range (`signoff sim signoff/rfdac.toml levels --corner tt --samples 0`).

## Power-down mode

EN low opens every path from VDD in the bias block and holds the steal gates high, and a delayed copy of EN releases the drivers on wake-up once the bias has settled. The first cut (11e472e) met the failures below. Unless a note says otherwise, its figures are from `signoff sim signoff/rfdac.toml BENCH --samples 0 --schematic` at the corners named, 2026-12-21.

### Series switches moved the working point

The switches at the top of the VCM divider and of the buffer-tail resistor were 4 um pfet_01v8, about 0.8 kohm at tt. Every kohm in series with the divider's top lowers VCM by about 50 mV, so VCM fell from 1.194 V to 1.148 V at tt, and the buffer tail lost about 7% of its current (LO crest 0.260 V against 0.279 V). The bias bench on 11e472e put the tail at the LO crossing at 0.277 V at ss_cold, under its 0.3 V row, and the buffer bench put the LO swing at 0.202 V there. Each switch is now 40 um of pfet_01v8_hvt, about 100 ohm, and its resistor is shortened by that typical value. The switch follows the poly within about 10% over the corners, so VCM is within 0.8 mV and VBT within 0.2 mV of the design before the switches at the five corners (bias bench), and the tail at ss_cold is 0.319 V again.

A 5 um finger of the hvt device is a bin of its own. With 5 um fingers the switch read 214 ohm at ff_cold against 99 ohm at tt, and VCM fell 8 mV at ff_cold, while 10 um and 2 um fingers read 88 and 90 ohm (a DC deck of the bias block against the design before the switches, five corners). The switches have 10 um fingers.

### Reference switch at the slow corner

At ss_cold and 1.62 V the mirror line sits at 0.85 V. An NMOS with its body on VSS then has almost no gate drive left, and a PMOS needs about 1.2 V at its source. The first cut's transmission gate dropped 0.31 V there, and 0.41 V once its PMOS was made hvt against the leakage of the next note (a DC deck of the bias block). The pin then sat at 1.26 V, and through the bench's 1 Mohm the slice current at ss_cold fell by 0.4% (bias bench, 270.6 uA against 271.7 uA), which is compliance a real reference would lose too. The NMOS is now nfet_01v8_lvt in a p-well of its own with its body on the mirror line, which leaves 70 mV across the switch at ss_cold and 10 mV at tt, and the slice current at ss_cold is 271.5 uA.

### PMOS leakage in power-down

The pfet_01v8 at L 0.15 leaks 180 nA/um at ff_hot with the supply across it, against 0.1 nA/um for pfet_01v8_hvt and 0.2 nA/um at tt. The pd bench on 11e472e read 9.88 uA of supply current and 3.21 uA into IREF at ff_hot, the latter through the reference switch's PMOS, against 1 uA. The two series switches, the reference switch's PMOS and the drivers' first-inverter PMOS are now hvt, the last 3.8 um wide instead of 2.75 um for the same drive. With only the drivers' PMOS put back to 2.75 um of pfet_01v8, the pd bench read 7.72 uA at ff_hot (a private copy), against 1.72 uA as built. Most of what is left at ff_hot is the core's range inverter, whose 8 um PMOS is off in the high range and which EN does not reach (1.72 uA in the high range, 0.24 uA in the low range).

### Drivers released before the bias settled

The first cut's delay, 93 kohm of poly into five 10 x 10 um MOS capacitors, released the drivers 167 ns after EN rose at tt, while the mirror line was still overshooting, and the wake bench on 11e472e read an envelope 19.9% above the settled code 11. The MOS capacitor is depleted below its threshold, so the first part of the ramp is fast. The delay is now 230 um of poly (about 210 kohm) into eight such capacitors, with the gate that reads it made of 2 um long devices so that its crowbar current stays under 2 uA. It releases the drivers 329 to 538 ns after EN over the corners, and the envelope is within 1% of code 11 at most 2 ns later, with at most 0.08% overshoot (wake bench, five corners).

### Steal window on the schematic

The steal_window row reads 0.138 V at ss_cold on the schematic, against its 0.15 V, as it did before the power-down mode (0.137 V, bias bench on e364e1e). The schematic core has none of the switch-gate wiring, 161 fF a line in the extraction, so the buffer's crest is about 20 mV larger than on the drawn core, which gave 0.156 V (make signoff on b2d130e). The benches of this section ran on the schematic because the extracted core has no EN port yet.

### Time step of the wake bench

Resolving the LO over a microsecond is the wake bench's whole cost. At tt with the run to 1.21 us, steps of at most 6.25 ps took 15 minutes of CPU and steps of at most 25 ps 6 minutes, with the envelope's 6.25 ps grid interpolated from the latter. The 25 ps run read the settling time 0.12 ns later (412.21 ns against 412.09 ns) and the overshoot at 0.044% against 0.003%, and its envelope over its own settled level stayed within 0.042% of the fine run's outside the release itself, so the 1% band and the 10% overshoot are read well inside their accuracy. Larger steps cost more, because ngspice then needs more iterations a step. At 35 ps the run took 7.3 minutes and read 0.16% of overshoot, at 50 ps 6.7 minutes and 0.82% with the settling time 4.4 ns late. The bench runs to 1.06 us at 25 ps, which leaves the slowest corner 0.5 us after the drivers' release for the settled level.

## Eye bench stalled on the model

The first CI run of the power-down mode (`.ci/run` on a fresh clone of 14cfdb5) stopped the eye bench after its 30 minutes, and the stretch row was left unmeasured. Its ngspice run of the model had spent the whole time within the first 0.1 ps, with steps near 3e-16 s. A copy of that deck, run alone, stalled the same way, and it ran the whole 2.1 us in 13 s once either the card's i_msb_high was put back from 2.16957 mA to the previous run's 2.16966 mA or the deck used Gear integration. So the model's stiff tail-node states ring under the trapezoidal rule from the first step for some cards, and whether they do hangs on the fifth digit of a parameter. The model's instance template in `meas/model.py` now sets `.option method=gear` for every run of the model, in the model bench and the eye bench alike, and the datasheet tells users to do the same. The model's own robustness at its limits is part of its repairs, which follow the drawn IP.

## Operating points of the rc extraction

The core's DC bench on the resistance-and-capacitance extraction (43,567 resistors on VSS alone) took 5 minutes at tt and about 12 at ss_cold with ngspice's default sparse solver, and the core's configuration needed 13 minutes in the same CI run. With `klu` in its options the same deck at tt ran in 32 s and gave the same figures to the last printed digit (a copy of the tt run of that CI run).

## Repairs before the other blocks are drawn

Four blocks changed before the LO buffer, the drivers and the bias are drawn, because each repair changes devices that are then drawn. Unless a note says otherwise, its figures are from `signoff sim signoff/rfdac.toml BENCH --samples 0` (or `crossings/rfdac.toml` at a crossing) on the extracted core, 2026-12-21.

### Short power-down released the drivers at once

The drivers' delay is about 210 kohm of poly into 6.7 pF of MOS gate, and its reset was 0.42 um at L 0.15, which needs about 100 ns to empty it. After EN was low for 20 ns at tt the delay node still held 1.22 V, so EN's return released the drivers about 1 ns later, while the bias lines had fallen almost to VSS and the reference was recharging the mirror line before VCAS turned its cascode on. On that circuit the wake_short bench read the core's summed current 24.0% over its settled value at tt and 13.1% at ss_cold, settling 279 ns and 259 ns after EN rose. After 50 ns of power-down at ss_cold the drivers were released 45.8 ns after EN rose and the current overshot by 18.0% (`make shortpd-lengths`). A node left just under the gate's threshold gives only part of the delay. The gate releases when the node reaches about 0.70 V at tt, not the 0.78 V first estimated from the release time.

The reset is now 8 um wide. The node is within 17 mV of VSS 5 ns after EN falls at every corner (ss_hot the worst), and the release after a 20 ns power-down is within 0.2 ns of the release after a held one at the five corners and within 0.13 ns at the nine crossings. The extra 11 fF on ENB moved its rise at ss_cold by 0.02 ns, and the reset leaks 3.5 nA from EN at ff_hot in operation. Power-downs shorter than 5 ns leave part of the delay (88% after 4 ns at ss_hot), but the bias has hardly moved by then: after 2 ns the drivers are released about 5 ns after EN rises at tt and the current overshoots by 0.02%.

| EN low | tt: release, overshoot | ss_cold: release, overshoot |
|---|---|---|
| 2 ns | 4.91 ns, 0.022% | 3.00 ns, 0.0002% |
| 3 ns | 390.1 ns, 0.0002% | 286.2 ns, 0.0004% |
| 4 ns | 412.36 ns, 0.0002% | 405.33 ns, 0.0005% |
| 5, 10, 50, 100, 200 ns | 412.35 to 412.57 ns, at most 0.0002% | 405.67 to 406.13 ns, 0.0005% |
| held | 412.54 ns | 406.21 ns |

The table is `make shortpd-lengths` on 669a31c (wake_short bench at tt and ss_cold, LO off), about 2.5 minutes on two cores.

The wake_short bench judges every corner on the core's summed current at the balun's centre tap with the LO off, which costs seconds where the LO-resolved wake bench costs minutes. Two traps came up in it. At steps of 1 ns the trapezoidal rule left the centre tap's current ringing by about 4% from the release to the end of the run, and the held run read a 634 ns settling time and a 10.2% overshoot. Under Gear integration the release reads 0.2 ns early and the settling 0.6 ns early against a trapezoidal run at 10 ps steps (ss_cold), and the current agrees within 0.07% from 3 ns after the release. Point samples of the current also read the tails' discharge through the LO pairs at the release (within 0.1 ns) as an 11% overshoot at ss_cold, which the port envelope does not show (wake bench, 0.03%). The current is therefore judged as a 4 ns running mean, one symbol at 250 Mbaud. The overshoot that the row guards lasts tens of nanoseconds, and the mean still reads 24% and 13% on the old reset. The wake_short_lo bench then judges the port envelope at tt, with the LO resolved from 300 ns after EN rises, for about half the wake bench's time.

### Range inverter leaked in power-down

EN low at ff_hot drew 1.70 uA in the high range against 0.23 uA in the low range. The difference was the core's range inverter, 8 um of pfet_01v8 at L 0.15 with its gate at VDD in the high range, which EN does not reach. Its PMOS is now 12 um of pfet_01v8_hvt (six fingers, drawn under HVTP), 1.5 times the width for about the old drive, and the pd bench reads 0.254 uA at ff_hot. The rangestep bench at ss_cold, where the PMOS is weakest, reads 1.06 ns after RANGE goes high and 0.75 ns after it goes low, counted from the envelope leaving its old level, as before. The pd_supply row now holds 1 uA at every corner.

### LO swing against the steal window with the strap

The GP and GN straps of the top level are held at one fixed 30 fF a line (`tb/strap.spice`), which the buffer and bias benches both carry. The buffer's output MIMs are turned round, so that their bottom plate (about 25 fF at 38.6 um square on metal 3), which the kit's extraction puts on the second terminal, hangs on the buffer's drain and not on the switch-gate line. With the strap the landed buffer (62 tail copies, an 80 um pair) read 0.1950 V of swing at ss_hot_rclow and 0.2006 V at ff_hot_lv_rclow, the tail at the LO crossing 0.3034 V at ss_cold_rclow, and the window 0.1615 V at ss_cold. At low resistance the termination passes less LO and the tail current is highest, so the 80 um pair did not switch fully, and the tail diode's Vgs rose with that current. The replica's 100 uA also flowed through the VCM divider and lifted VCM 18 mV at high resistance against low, which thinned the window at ss_cold and the headroom at ss_cold_rclow at once.

A wider pair alone did not do it: 120, 160 and 200 um read 0.1994, 0.2005 and 0.2000 V at ss_hot_rclow, and at 120 um with 64 copies the swing reached 0.2050 V but the crest at ss_cold rose with it and left the window about 3 mV. The swing at ss_hot_rclow was still 0.93 of the swing at ss_cold. A tail diode at half the current density (13 uA/um at L 0.5) has a Vgs that rises less with the current of a low-resistance corner and falls faster with temperature, so the swing follows the window. That ratio went to 0.955, and a third or a quarter of the density gained nothing more for 1.4 to 1.7 times the area. The buffer now has a 120 um pair and 113 copies of half the VBT diode (5.78 mA at tt against 5.62 mA), and a copy of the reference's mirror device takes the replica's current out of the divider. With 110 copies the margins were unbalanced (6.6 mV of swing, 23.5 mV of window, 9.4 mV of headroom), and 113 copies with X raised about 4 mV through the divider balanced them. X reads 0.305 V at ss_cold against the 0.315 V aimed, because at low supply the PMOS copy that feeds the replica gives less than the sink takes. The rows are judged on the measured figures.

The three margins at the five corners and nine crossings, from the lobuf and bias benches on ba1736d, are at least 11.6 mV for the swing (0.2116 V at ss_cold_rclow), 13.9 mV for the window (0.1639 V at ss_cold) and 13.1 mV for the headroom (0.3131 V at ss_cold). At the ends of the strap's 10% band (private copies of the benches) the swing at ss_cold_rclow reads 0.2112 V at 33 fF and the window at ss_cold 0.1635 V at 27 fF. The bias bench's crest at ss_cold (0.218 V) now differs from the buffer bench's swing (0.223 V) by 5 mV, where they agreed within 0.5 mV before, because the bias bench drives the extracted core at code 00 with every pair stolen and the buffer bench drives conducting slices. The window is read from the crest in the bias bench.

### Driver edges with the drawn steal gate

The driver bench loaded each driver with the steal device and 10 fF of wire. It now carries the steal device with the drawn junctions, the drawn steal line (13.1 fF, the capacitors on s5 in the core's capacitance extraction, the same on all twelve lines within 0.01 fF) and 10 fF for the top level's strap (100 um of 0.3 um metal 3 at 86 aF/um from the area and fringe values of the kit's Magic technology file, 100 aF/um at its maximum corner, rounded up). On that load the landed driver read 107.9 to 185.6 ps over the five corners and nine crossings, and missed the 80 to 150 ps row at seven of them. Its hvt first inverter drove the 18 um output inverter with a 113 to 163 ps edge, and the output devices added 160 to 250 ohm to the poly.

Two enlarged inverters narrowed the spread but left the delay from a falling D up to 151 ps longer than from a rising one (sf_cold_lv), because D's 0.84 um PMOS is the NAND's only pull-up, and widening it to 1.26 um raised the input capacitance to 2.77 fF and still left 50 ps. A poly resistor for each output device hung the idle device's drain on the steal gate (106 to 190 ps, and a 45 mV dip below VSS). The driver is now a taper of four inverters with a 20 um NMOS and 32 um PMOS at the output, and the third stage is split into one inverter for each output gate, with the NMOS gate falling later. With a single third inverter the edges were 88.3 to 140.8 ps, but the output gate's fall coupled through the output devices' overlap while the NMOS still held the steal gate, which dipped about 29 mV below VSS and took device_vdg to 2.0087 V at ff_cold. With the split stage the edges are 89.06 to 140.90 ps at the fourteen conditions (drv bench on 80987f5), at least 9 ps from each bound, the rise and fall delays from D within 18 ps of each other, and D's input capacitance is 2.24 fF as before. device_vdg reads 1.9999 V at ff_cold, where it read 2.0033 V. It moves with where the data edge falls against the steal gate's ripple at 2f0: over data edges shifted in 25 ps steps (private copies of the levels deck) it spans 2.0010 to 2.0102 V for the old driver and up to 2.0047 V for this one. An ideal step through the same poly into this load already spreads 1.52 between its slowest and fastest corner, because the kit's corners move the poly from 640 to 925 ohm here, and the driver's edges spread 1.58.

The cost is the drivers' current, 453 uA at tt in the driver bench (eight drivers toggling every 4 ns) against 194 uA for the old driver on the same load.

### CI's time with the larger blocks

The first whole run of these repairs (`.ci/run` on a fresh clone of f34c35b) passed in 33 minutes on 8 cores with 208.7 minutes of CPU, against 161 before them. The wider buffer pair, the longer driver chain and the two new wake-up benches made every whole-circuit run longer, and the wake bench alone took about 49 minutes of the CPU. Two changes brought it back. KLU solves the whole circuit's transients 20 to 28% faster than ngspice's default solver (levels, pam4, shutdown and startup benches at tt, run side by side with and without it), with the same figures to the printed digit except the startup bench, which moved within 0.01%. It is set in the benches' shared harnesses, not in the configuration, because the model bench's Verilog-A runs were slower under it (2.6 against 1.8 minutes at tt) with the same figures. The wake bench now resolves the LO only from 290 ns after EN rises, about 40 ns before the earliest release of the five corners (ff_cold, 330.7 ns), and fails its run when the drivers release less than 20 ns after the LO starts, as the short power-down's LO bench does. It reads 414.2 ns and 0.032% at tt and 332.2 ns and 0.052% at ff_cold, against 414.2 ns and 0.029% and 332.2 ns and 0.048% with the LO from the start (the first run above), in about four fifths of the time.

`make crossings` ran first on f34c35b, before these two changes, and again on d1bb0d6 after them, where every figure agreed within 0.03% (the startup bench's readings) or to the printed digit. doc/crossings.md is the second run.

### Supply power at the fast corners

The whole IP now takes 24.85 mW at ff_cold and 24.26 mW at ff_hot in the PAM-4 run (.ci/run on ff12d81), against 23.88 and 22.49 mW before these repairs, and 18.64 mW at tt against 17.98 mW. The specification's 24 mW applies at tt. The buffer's tail at half density draws 7.75 mA at ff_cold in the buffer bench, and the larger drivers take about 0.3 mA more at 250 Mbaud. A design that must hold 24 mW at the fast corners too would trim the buffer's tail resistor at high supply, which the swing at 1.98 V (0.297 V at ff_cold) has room for.

## The LO buffer, the drivers and the bias drawn

Each of the three blocks is drawn by its own script (`layout/rfdac_lobuf.py`, `layout/rfdac_drv.py`, `layout/rfdac_bias.py`), which draws with the kit's layers, rules and shared steps in `layout/kit.py`, and each has its own configuration with DRC, LVS and one row. Unless a note says otherwise, its figures are from `signoff sim signoff/rfdac.toml BENCH --samples 0` (or `crossings/rfdac.toml` at a crossing) on the block's branch, 2026-12-21, with that block extracted and the others as they then stood.

### One drawing module for the four blocks

The three blocks were drawn side by side, and each added its own res_high_po step to `layout/kit.py`, with the resistor's head and contact constants defined more than once. They are now one step (`res_high_po`, straight or meandered, along x or y), and the steps that the core's and the bias's scripts both drew (the met4 and met5 return strap, the via stack up to it, the n-well and substrate tap rows, the hvt implant) moved into the module too. Every block's GDS kept exactly its geometry through both moves (polygons and labels compared as sets with gdstk). The first move, of the layers out of the core's script, broke the core's dropped-via fault: its patch draws with MET1, which the script no longer imported, so the patched build stopped with a NameError and the fault was a crash where it must fail LVS (`.ci/run` on 1649bb8). The patch now imports MET1 itself.

### Fingers merged into one wide device

`make extract` merged the parallel fingers of the core into one device of many fingers (nf). The buffer's 226 tail fingers merged that way read 0.2633 V of swing at tt against 0.2615 V for Magic's own netlist. The kit's nfet and pfet have one body-resistance network per instance, so the merged device puts every finger's junctions behind one finger's body resistance, which at 4.9 GHz showed 1.93 mS of drain conductance against 0.88 mS for the separate fingers. The same holds in the core: on the levels bench at tt, code 00 in the low range read 61.16 dB below code 11 with the core merged into nf, and 65.56 dB with it merged into copies and unmerged alike, where every figure agreed to four digits or better. `make extract` now merges every block's fingers into m copies of one finger (`merge_fingers.py --copies`), which runs as fast as the nf merge. The copies share one mismatch draw, and the kit scales a device's mismatch by its l w mult, so copies of one finger at mult 1 mismatched as a single finger: the first whole run with them (`.ci/run` on 1649bb8) read the 3 sigma level errors under mismatch at up to 3.86% of a step in the low range, against 1.40% before. The merged copies now carry mult equal to their count as well, and the levels bench's 30 samples at tt read at most 1.35% (`signoff sim signoff/rfdac.toml levels --corner tt --samples 30` on 800da88).

### Resistors on the width-specific models

Magic extracts a res_high_po of one of the kit's standard widths (0.35, 0.69, 1.41, 2.85, 5.73 um) as the width-specific model (`res_high_po_5p73` and so on). In the combined model set that the benches simulate, both names give the same resistance at -40, 27 and 125 C (one ngspice deck at tt: 207.57 ohm for the buffer's 5.73 x 2.38 um load leg, 9.918 kohm for the 0.35 x 9 um bias resistor, 735.5 ohm for the driver's edge resistor), while the kit's libs.ref models read 1 to 14% above the general one. A first fit of the bias resistors' lengths on libs.ref therefore read VBT 5 mV high on the bias bench, and the resistors went back to the schematic's lengths. The buffer's schematic names the width-specific models and the bias's the general one, which LVS matches alike.

### Driver edges with the drawn driver

The driver's first cut put the edge resistor under a five-track channel and ran gate strips between the output stage's drain strips. The output node carried 17.7 fF of wiring, 3.8 and 2.8 fF of it to the two output gates, and S 4.1 fF, of which 1.6 fF came from tracks over the resistor's head. The edges read 120.8 and 120.5 ps at tt against 110.3 and 109.0 ps on the schematic, where the slowest corner had 9.1 ps to spare. The output stage now has its gate contacts at both ends of its rows and its drains joined by met1 bars, the resistor sits below VSS with its S head under the cell's centre, and the channel has four 0.4 um tracks, which gave 114.2 and 113.6 ps at tt.

The drawn wiring slows the slow corners by 3 to 7 ps more than the fast ones, so the edges then read 92.0 to 146.6 ps over the fourteen conditions, 3.4 ps from the row at ff_hot_lv_rchigh. The edge resistor is now 5.2 um long (735 ohm at tt, 612 to 883 ohm at the extremes) and the edges read 89.0 to 141.7 ps at the five corners and nine crossings. The NAND's output carries 4.45 fF of wire against about 2 fF of gate, which pulled the rise and fall delays apart (-22.6 to +49.5 ps), and the first inverter's NMOS at 0.75 um brings that to -38.0 to +33.6 ps. No single size brings it back within the schematic's 19 ps, because the spread comes from the wiring. The rails were first sized for the schematic's current, but twelve drawn drivers draw 1.11 mA at ff_hot, so they are 1.5 um. Twelve abutted cells failed the implant spacing where the tap implants stopped 0.05 um short of the cell's edge, and the implants now run to the edges. D's input capacitance is 5.83 fF a driver against 2.24 fF on the schematic, so the eight drivers on D1 carry 23 fF more than the four on D0, which the top's D lines must allow for in their skew budget.

### LO buffer

The first drawing coupled each gate to the opposite drain with 14.8 fF. The gate lines now lie over the gate contacts and the MIM plate starts 1 um above them, which brings it to 12.2 fF. Two lines exceeded the derated current density when fed from one end, the 2.5 um VSS lines and the 2.2 um met2 strap into the loads, which carries 3.9 mA, so the VSS lines are 5.5 um wide and met3 runs beside the load strap. The input MIMs have their bottom plate (about 10 fF to substrate) on the pin, where it sits across 25 ohm, because on the gate it would cost about 1% of the swing against the 1 pF. The extraction carries 40 fF from each drain to VSS where the schematic estimated 50 fF, and 6.1 fF on GP and 6.2 fF on GN beside the strap's 30 fF.

The kit's corner threshold shift scales with the instance's width, so the drawn tail fingers (2 um) moved against the schematic's VBT diode (8 um in one instance), 2.7% low at fs_cold_lv and 1.5% high at ff_cold. The drawn bias block's diode extracts as 2 um fingers too.

### Bias

The first cut had substrate taps only at the ends of 82 um rows of MOS capacitors, and Magic's full rules failed LU.2 (n-diffusion within 15 um of a p-tap). Tap bars on li now run along every row's edge, which the reference ground's strips cross without a contact, with a tap row under VSS. The kit's `Mos` draws one gate strap a row, so the dummies get their own strap with the gate tied to their outer contact. LVS keeps a dummy that joins a contact of the reference ground to one of VSS, so the reference diode and its copies stand in one row of two diffusions. The reference diode's fingers have the core's source line and strips at 25 uA a finger.

The first drawing released the drivers 453.9 ns after EN rose at tt, against 412.6 ns on the schematic, and 21% later at ss_cold. Taking the extracted capacitors off one net at a time showed 35 ns on NDLY, 12 ns on DLY and 7 ns on ENDLY. NDLY is driven by the 0.42/2 um gate with a few uA and ran beside DLY, so the gate moved under its PMOS half, which took NDLY from 13 to 8.5 fF and its coupling to DLY from 2.8 to 1.47 fF. The release is now 445 ns at tt and 355 to 584 ns over the corners (wake_short bench), still within 0.3 ns of the release after a held power-down. ENDLY costs about 0.8 ns of delay a femtofarad, so the top's strap to the twelve drivers lengthens it further. The delay's reset drawn in four 2 um fingers left 105 mV on the node 5 ns after EN fell at ss_hot, against 17 mV on the schematic. In the schematic's 4 um fingers it leaves 53 mV (17.6 mV without the drawn EN, ENB and DLY wiring), far below the gate's threshold.

In the first cut a 0.4 um met3 riser carried the block's whole VSS current to its left pin. VDD now spans the block's width and the VSS riser is 1 um wide. The implants of small neighbouring devices were 0.38 um apart, and they are now bridged. The two faults on the bias block, `delay_reset_weak` and `divider_switch_at_foot`, patched only the schematic, which no bench simulates once the bias is drawn. They now patch the layout script as well and rebuild the extraction (`build = "make extract"`).

### Margins with every block extracted

With the four blocks extracted together, the steal window at ss_cold reads 6.6 mV over its 0.15 V (bias bench, `.ci/run` on 1649bb8), where the buffer's and the bias's own runs, each with the other block as a schematic, read 17.1 and 13.9 mV. The same bench with the fingers merged into one wide device reads 10.7 mV (`signoff sim signoff/rfdac.toml bias --corner ss_cold` on copies of 800da88 with each merge): the drawn buffer's crest is 3.3 mV larger than the schematic buffer's at ss_cold, and the copies of one finger, which Magic's netlist has, move VCM up 4.4 mV and the stolen tail down 6.3 mV. The kit's corner threshold shift carries a term in 1/w of the instance, so a 2 um finger shifts more than a 48 um device of 24 fingers. The swing keeps 12.5 mV at its thinnest crossing (ss_cold_rclow) and the headroom 12.5 mV at ss_cold, so one tail copy less (about 2 to 3 mV each way) would balance the window against the swing. That is left for the next change to the buffer, with every row met as it stands (`make crossings` on 800da88).

### CI's time with the drawn blocks

The three extracted blocks made the whole-circuit benches slower: the levels bench at tt took 55.6 s against 45.6 s with only the core extracted, run side by side. Two changes made room. The RF benches (levels, pam4, drift, steps, rangestep) stepped at most 6.25 ps, because the print step also capped the time step. They now step at most 9 ps and read the envelope on the same 6.25 ps grid. On the design before the drawn blocks, at tt, the levels bench took 20.0 s against 32.7 s (29.1 s and 65.5 s side by side with a 3.125 ps run), pam4 150.7 s against 187.8 s, steps 90.0 s against 118.1 s, and drift with rangestep 3.7 against 5.6 minutes. The level errors moved by at most 0.06% of a step against the 6.25 ps run and lay closer to the 3.125 ps run's than the 6.25 ps run did (err10_high 0.213% at 9 ps, 0.161% at 6.25 ps and 0.190% at 3.125 ps), the code 11 level by 0.02%, the worst transition by 2 ps, the drift by 0.002% of a step and the range settling by 1 ps. The core's peak device voltages read 0.2 mV lower, and the outputs' drain-gate peak 0.9 mV lower. The wake bench ended at 1.06 us, 0.5 us after the slowest corner's release, and now ends at 800 ns. Its waveforms of `.ci/run` on ed1f29b, cut at 800 ns, gave the same settling times within 0.2 ns (ss_hot) and the same overshoots within 0.001%, and the bench at tt took 3.4 minutes. `.ci/run` on 1649bb8, with every block extracted, took 28 minutes 41 seconds on 8 cores and 161 minutes of CPU, against 173 minutes before the drawn blocks, and on 19f3154, whose netlists differ only in the mismatch samples' mult, 30 minutes 41 seconds and 190 minutes. The rfdac configuration's rows took 1292 s against 1163 s, every bench a little longer, so the two runs bound the machine's own spread rather than a change. The next saving is in plain sight. The model bench's block runs at ff_cold take about 5 minutes against 40 s at the other corners (its DC sweep and the drivers' transient converge slowly there), and the model bench runs twice, once for its row and once for the range_inverted fault. The block configurations of the buffer and the drivers simulated Magic's unmerged netlist (the buffer bench took 2 minutes against 14 s merged), because `signoff extract` reads the same configuration as `signoff run`. They now name the merged copy through a variable that `make extract` empties for their own extraction, and their rows took 83 s and 71 s in runs of their own, against 282 s and 216 s in `.ci/run` on 19f3154. `.ci/run` on dc603e7, with that change, took 24 minutes 15 seconds and 147 minutes of CPU, its rfdac configuration's rows 1001 s and its faults 333 s.

## The whole IP assembled

`layout/rfdac.py` places the four drawn blocks and draws every strap between them by hand. Unless a note says otherwise, its figures are from the top's own extraction (`make straps`, `signoff extract signoff/rfdac_top.toml`) and from `signoff sim signoff/rfdac.toml BENCH --samples 0` on main between c96fe80 and the head, 2026-12-21.

### Floor plan

The core sits at its own origin. The bias stands 14 um to its left, at the end where the mirror and cascode lines enter, and the gap between them holds the VSS star and every line that crosses from one to the other. The drivers abut in a row 1 um above the core, each over its own slice column, so that the twelve steal straps are the same 2.5 um of met3. The data and range lines run above the drivers, and the LO buffer sits above them at the array's centre, with the GP and GN pads in between. The IP is 410.0 x 217.1 um, and the area above the bias is left empty, because the plan fixes the bias at the core's end and the buffer over its centre.

### The VSS star

Magic merges every ground that taps the substrate into one net, so LVS can't tell a star from a grid, and the star is in the drawing only. Its centre is a met4 and met5 pad in the foot of the gap between the bias and the core, which is the VSS pin. Only the core's mirror return and the bias's reference ground (VSSM) reach it on met5, across the gap (the Kelvin branch), and the return's far end comes back under the core on met4 and met5. The bias's other VSS, at both ends of its line, the drivers' VSS (a met5 strap over the row's rail, tied at both ends) and the buffer's VSS (its three VSS lines at both ends, up to met5 columns and a met5 plate under the buffer, then met4 down the gap) each reach the pad on their own. VDD is met3 up the gap on the left and met4 down the right edge, which reach both ends of the core's line, of the drivers' rail and of the buffer's line.

### Outputs

The first drawing took the outputs from the centre of the core's output pair up to met5 and ran them over the core's VDD line to the right edge. They carried 26.0 fF each beyond the core's own, against 20 fF. The core's output lines are now carried on over its right-hand dummy column, spread apart outside the core as mirror images about the pair's centre line and taken up to met5 there, which gives 9.21 and 9.14 fF (0.79% apart, a met5 pad of 8 um on OUTP making up what the dummy column's VSS gives OUTN). The outputs are current-driven, so the 13 ohm of the core's output line between the far slices and the tap costs no current, and its 2.6 ps of RC is nothing at 2.45 GHz.

### Gate straps

GN and GP leave the buffer's bottom edge on met4, step in to 6.5 um either side of the array's centre and come down to the core's gate lines there, mirror images of each other. Each carries a met4 pad under the buffer's met5 VSS plate that holds it at the benches' fixed 30 fF. With 18 um pads they read 20.4 and 20.0 fF, and with 30 um pads 28.33 and 28.40 fF (0.25% apart), and 28.48 and 28.55 fF once VDD lines ran between the data lines (`.ci/run` on a717ab4). Each strap crosses one driver, and the one under it picks up 0.44 fF of coupling (s4 under GN, s6 under GP), which makes those two steal straps 0.30 fF against 0.13 fF for the others. A met3 shield on the drivers' VSS under the straps made it worse (0.46 and 0.53 fF), because the shield lies 0.55 um from the driver's S line, and it was taken out. The budget holds the steal lines whole, each from its driver's output to its gate, which read 14.61 to 14.79 fF, 1.18% apart.

### Data and range lines

D0 drives four drivers and D1 eight, and a driver's D input is 5.8 fF, so with equal straps D1 carries about 23 fF more. Through the benches' 1 kohm the twelve steal gates then crossed up to 29 ps apart at tt and 38 ps at ss_cold after both bits switched together (dskew bench on 7067407, every block extracted, with the straps' file still all zeros). D0 now carries a 28 x 5 um met3 pad under a met4 plate on VDD, right of the buffer, which brings its strap to 62.2 fF against 40.4 fF on D1 (top's extraction, `make straps`) and the skew to 0.5 ps at tt and 0.9 ps at ss_cold (dskew bench on 18fdced, every block extracted, with the straps), 0.26 to 1.21 ps over the corners in `.ci/run` on a717ab4.

The three lines first ran side by side, 0.6 um apart, with RANGE between the data lines, and took 14.6 and 13.2 fF of coupling from D1 and D0. When both bits switched, RANGE moved by about a quarter of the supply through its 1 kohm, and in the low range the range switch's gate went below VSS: the levels bench read the core's largest drain-gate voltage at 2.086 V at the ff_cold_rchigh crossing against 2.005 V before the top was drawn (`make crossings` on d0c0875). A VDD line now runs between each two of the three lines, which leaves 1.8 and 1.3 fF of coupling and 2.007 V at that crossing (`signoff sim crossings/rfdac.toml levels --corner ff_cold_rchigh` on 18fdced).

### Antennas

The sign-off command's drawn DRC leaves antennas out, so `make antenna` runs Magic's antennacheck with the antenna section of the kit's Magic technology file after a flat extraction (`layout/antenna.py`), and CI runs it on the top. It fails on any violation and when it can't decide (no Magic, no GDS, no such cell, no transistor, a crash, an unread report). The first form flattened before it loaded the cell, so it checked an empty cell, found nothing to extract and still exited 0; the wrapper now demands Magic's own end lines and its markers, and counts the feedback areas against the printed violations. Magic prints a violation only in its debug mode and gives no net, so the wrapper names the gate's net from the flat extraction. The top reads 0 violations on 1778 transistors and 94 gate nets (`.ci/run` on a717ab4), and the four blocks alone 0 as well (`make antenna` on each block's GDS at c96fe80). The largest ratios are on block inputs before the top joins them to drains (the bias's VLI on met1 contacts at 17% of the limit).

### Implant enclosure

The sign-off command's drawn DRC runs the kit's KLayout deck `sky130A_mr.drc` and Magic's `drc(full)`. The deck checks the implants' widths, spacings and overlap over active but not their enclosure of it, and Magic's technology file gives these rules' names only to its checks of butted junctions, so neither holds the kit's periphery rules psd.5a, psd.5b, nsd.5a and nsd.5b: 0.125 um of enclosure of diffusion and of tap by the implant over it, except along a butting edge. `make implants` checks them with KLayout's enclosure check on each block and on the top, flattened (`layout/implants.py`), and CI runs it. It fails on any violation and when it can't decide (no GDS, no such cell, no active or no implant in the cell). The substrate tap columns' psdm first stopped flush with the tap's ends, so every column end that met no tap row or bar had no enclosure: 6 violations in the bias, 15 in the core, 2 in the LO buffer and 23 in the top, found by a KLayout run of these rules outside the project on 7389f1f, which the sign-off DRC had passed. The column's psdm now passes the tap's ends by 0.15 um, as it passes its sides, and the five GDS files read 0 violations (`make layout` and `make implants` on 5853425).

### The whole IP's DC rows

The whole IP's resistance-and-capacitance extraction holds about 121,000 resistors, 103,000 of them on VSS among 4,300 nodes, and Newton's method from zero never converged on it: each operating point ran 100 iterations and then gmin stepping, 211 s at tt, and in one run dynamic gmin stepping failed outright. About 49,000 of the resistors are 1 Mohm to 1e15 ohm, each in parallel with far lower paths. The DC bench (`meas/topdc.py`) leaves those out, after checking that no net is cut without them, and starts with gmin stepping (`noopiter`), which converges in about 2 minutes an operating point. The LSB current read the same to the printed digit with and without them on an extraction where both converged. A DC sweep that carried each code's solution into the next didn't help, because every point still fell back to gmin stepping. The extraction names the mirror segments' sources afresh each run and names only one slice's mirror drain, so the bench finds the mirror fingers by their connections (nfet_01v8 at L 1, gate on the mirror line, one end on VSS), requires twelve segments of eleven fingers and the reference diode's four, and prints their source voltages at code 11.

On the drawn top at tt the LSB current reads 1079.25 uA, 0.5% below the schematic's 1085 uA, against 1069.1 uA on the core's own extraction with a schematic reference, and the unit ratios 2.0003 in both ranges. The mirror segments' sources at code 11 lie 0.21 mV apart, and 0.48 mV above the reference diode's source on average, which at about 0.8% a millivolt is most of what is left of the LSB current's shift (`signoff run signoff/rfdac_top.toml` on 38c56ba).

### CI's time with the whole IP

`.ci/run` on a717ab4, the first with the assembled top, took 29 minutes 54 seconds on 8 cores and 182.6 minutes of CPU, and every configuration ended SIGNOFF PASS. The top's configuration ran its rows in 712 s beside the whole-circuit configuration's 1270 s, so it added CPU but hardly any wall time: five operating points of its resistance-and-capacitance extraction at about 2 minutes each, 52 s of resistance extraction, and the straps' figures, which read the 7.5 MB netlist once for each of the configuration's three corners. The straps' rows are now judged at tt alone, which saves two of those readings, and `.ci/run` on 2e96baa, with that change and the documents, took 29 minutes 31 seconds and 176.0 minutes of CPU with the same figures. `make straps` (12 s of top extraction) and `make antenna` (44 s) run before the sign-off. The runs before the top spread from 131 to 190 minutes of CPU for nearly the same benches, so the next run's time tells more than this one.

### Straps' capacitance counted twice

The first form of `layout/straps.py` subtracted, port by port, every capacitor that touched a port in the block's own extraction. Where the top joins two ports of one block (the bias's VSS and VSSM, RANGE tied to VDD on drivers 0, 4 and 8) that counted the capacitor between them twice, although the top's extraction holds it inside one net. The blocks' capacitors are now renamed onto the top's nets first, and any that land on a single net are skipped, as in the top (tests/test_straps.py).

### The straps' figures from a file no run checked

The straps' rows first read the committed `tb/straps.spice`, and `signoff sim` refused the bench, because a command that never reads `$SIGNOFF_NETLIST` gives figures that are not the circuit's. The bench now computes the figures from the top's own extraction in the configuration's view (`layout/straps.py figures --top`), which gives the committed file's figures to the fourth digit, and the `[[rebuilt]]` check holds the committed file equal to one rebuilt from the layout. The first form also took a net's rc pieces to be NET__N with a number, where Magic names them NET__label32xt58 and the like, so every piece after the double underscore now folds into its net.

### A deck's supply in its control section

The skew bench first set its half-supply threshold with `{vdd}` inside a `let`, where signoff does not substitute it, and the measurement failed. The bench reads the data source's high level with `meas` instead.

