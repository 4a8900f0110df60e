# Design notes

Failures met while building the first cut, each with its cause and fix. Every figure is from the schematic. Where a note names the bench alone, the figure is from `signoff sim signoff/rfdac.toml BENCH --corner CORNER` on the design of that moment; the other figures are from the whole run that the README's results come from.

## Steal window too small at the slow corners

The first slice had a steal device twice the LO width (`nfet_01v8_lvt`, W = 16 um). The bias bench put its margin at -0.045 V at ss_cold, so a stolen slice's LO device conducted at the LO crest. The cause is the steal device's body effect: its source sits near 0.8 V, which lifts its threshold by about 0.15 V, and at 1.62 V the tail can't rise far enough. We widened the steal device to W = 48 um, which brings its Vgs down by about 0.1 V, and narrowed the switch-gate replica so that the tail keeps 0.3 V at the crossing. In the whole run the margin is 0.36 V at tt and 0.14 V at ss_cold, but only 0.065 V at ss_hot, which stays on the pending list (see the design review).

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

When RANGE goes from low to high, nine cascode gates join the cascode line, and charge sharing pulls it down. The line then recovers through the 100 uA bias diode against its 10 pF decoupling, which takes 14.3 ns at tt in the whole run (rangestep bench). The levels bench sets RANGE before the run, and no row of the specification times a range change, so the figure is printed by a stretch row. A faster recovery needs a lower-impedance cascode bias or a precharged switched line.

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
