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
