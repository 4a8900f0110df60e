# Pamrad RF-DAC: 2-bit PAM-4 at 2.45 GHz in SKY130

This IP is a 2-bit RF-DAC for the transmitter of a short-range radio. It puts unipolar PAM-4 straight onto a 2.45 GHz carrier, for a receiver that demodulates with a power detector and no carrier recovery. Each bit steers a tail current either into an LO-switched differential pair, which drives the output, or into a low-threshold steal device, which sends it to VDD. The LSB is one unit cell and the MSB two, so the four envelope amplitudes sit at 0, 1/3, 2/3 and 1 of full scale by construction, and their accuracy rests on matching with no trim. A pin selects a high range and a low range 12 dB down.

```
             IREF        RANGE
              |            |
          +---v----+   +---v------------------------------------+
          | bias   |-->| core                                   |
          +---+----+   |  U0 (LSB)    U1 (MSB)    U2 (MSB)      |     +-------+
              |        |  4 slices    4 slices    4 slices      |---->| balun |--> 50 ohm
LOP/LON --> lobuf ---->|  each slice: LO pair, neutraliser,     |     +-------+
                       |  steal device, tail segment            |  OUTP/OUTN
D0 -----> 4 drv -------|--> U0 steal gates                      |
D1 -----> 8 drv -------|--> U1, U2 steal gates                  |
RANGE --> every drv    +----------------------------------------+
```

Every unit is four identical slices. In the low range three slices of each unit have their cascodes off and their steal gates held high, so each conducting slice keeps the same tail capacitance for its current in both ranges. EN low powers the IP down for a duty-cycled radio: the reference pin is switched open, every bias line is pulled to its off rail, every path from VDD is opened, and the drivers hold every steal gate high, so the IP draws only leakage while the LO runs and the data toggle. On wake-up the drivers wait about 0.45 us (446.5 ns at tt in the wake bench of .ci/run on a717ab4, every block extracted, with the straps), until the bias lines have settled, so the mirror line's overshoot goes to VDD and not to the outputs. The balun is a lumped model and the benches' load, not part of the IP. The drivers and the range switch are transistor circuits, so the IP has no logic block, RTL or digital flow.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with its minimum, typical and maximum over the specification's five corners, the layout and its pins, the power-down mode, the model and how to use it, the notes on designing the balun, and what is not met. Its figures come from one whole run, `.ci/run` on a fresh clone of a717ab4 of 2026-12-22 (`make ci`, which runs `signoff run` on `signoff/rfdac.toml`, on each drawn block's own configuration and on the whole IP's, `signoff/rfdac_top.toml`). The table says which view each figure comes from. In `signoff/rfdac.toml` all four blocks are simulated as Magic extracts them (capacitance only, their parallel fingers merged by `make extract`), with the straps between them from the assembled top's extraction (`tb/straps.spice`). `signoff/rfdac_top.toml` judges the whole IP's DC rows on its resistance-and-capacitance extraction, and `signoff/rfdac_core.toml` the core's unit ratios on its own. In that run every configuration ended SIGNOFF PASS. The main figures:

| Figure | Limit | tt | Worst (corner) | View |
|---|---|---|---|---|
| Code 11 power, high range, into the 50 ohm port | at least -10 dBm | -3.22 dBm | -4.16 dBm (ss_hot) | all blocks extracted (c), with the straps |
| Range step | 10.5 to 13.5 dB | 12.04 dB | 11.90 dB (ss_hot) | all blocks extracted (c), with the straps |
| Code 00 below code 11, high / low range | at least 30 dB (aim 40) | 64.5 / 63.6 dB | 49.8 dB (ss_hot, high) | all blocks extracted (c), with the straps |
| Level error, largest of codes 00, 01, 10 in both ranges, read within 20 ns of the LO's start with each code held 5 ns (the levels move after that with how long the LO has run and with the data sent before: datasheet, drift) | within 10% of a step (aim 5%) | 0.28% | 1.75% (code 01, high, ss_hot) | all blocks extracted (c), with the straps |
| Level error under mismatch, mean - 3 sigma to mean + 3 sigma of 30 samples, high range | within 10% of a step (aim 5%) | -0.42 to 0.93% |  | all blocks extracted (c), with the straps |
| Level error under mismatch, mean - 3 sigma to mean + 3 sigma of 30 samples, low range | within 10% of a step (aim 5%) | -1.34 to 0.96% |  | all blocks extracted (c), with the straps |
| Worst 10-90% transition of the twelve code changes | at most 1.2 ns (aim 0.9) | 0.72 ns | 0.75 ns (ss_cold) | all blocks extracted (c), with the straps |
| PAM-4 symbol errors, 48 symbols at 250 Mbaud | 0 | 0 | 0 (every corner) | all blocks extracted (c), with the straps |
| Supply power, high range | at most 24 mW | 18.72 mW | 25.00 mW (ff_cold, no limit there) | all blocks extracted (c), with the straps |
| Supply current with EN low, LO running, data toggling | at most 1 uA | 0.079 uA | 0.35 uA (ff_hot) | all blocks extracted (c), with the straps |
| Wake-up to within 1% of code 11 after EN rises | at most 1 us | 448 ns | 589 ns (ss_hot) | all blocks extracted (c), with the straps |
| Wake-up after a 20 ns power-down, core current within 1% (LO off) | at most 1 us, at most 10% over | 451 ns, 0.0001% over | 612 ns (ss_hot), 0.003% over (ff_cold) | all blocks extracted (c), with the straps |
| LO swing at the switch gates, each side | at least 0.2 V (project) | 0.262 V | 0.224 V (ss_cold) | buffer extracted (c), buffer bench |
| Steal-gate edges, 10-90% | 80 to 150 ps (project) | 110.5 / 109.4 ps | 141.6 ps (ss_hot, rising) | drivers extracted (c), driver bench |
| Skew of the twelve steal gates after D1 and D0 switch together | at most 20 ps (project) | 0.55 ps | 1.21 ps (ss_hot) | all blocks extracted (c), with the straps |
| MSB over LSB current at DC, high / low range | 2.000 within 0.5% (aim 0.2%) | 2.0001 / 2.0003 | 2.0004 (ss_cold, low) | core alone, rc extraction |
| MSB over LSB current at DC, high / low range | 2.000 within 0.5% (project) | 2.0003 / 2.0003 |  | whole IP, rc extraction |
| LSB current at DC, high range | within 1% of 1085 uA (project) | 1079.25 uA (-0.53%) |  | whole IP, rc extraction |
| Straps on GP / GN, beyond the blocks' own | 27 to 30 fF, equal within 1% (project) | 28.48 / 28.55 fF (0.25% apart) |  | top's extraction (c) |
| Straps on OUTP / OUTN, beyond the blocks' own | at most 20 fF, equal within 1% (project) | 9.21 / 9.14 fF (0.79% apart) |  | top's extraction (c) |
| Verilog-A model against transistors | at most 1 dB (aim 0.5) | 0.07 dB | 0.21 dB (ss_hot) | model and all blocks extracted (c), with the straps |
| Eye on the model over an ideal DAC's, PRBS-9 at 250 Mbaud | at least 0.5 (stretch) | 0.9905 |  | model |

Every row of the specification is built and met, and so is every row of our own but one. The pending list (`signoff/pending`) holds that row, a stretch row on the largest drain-gate voltage of a core device, 2.003 V at ff_cold and 2.001 V at ff_hot against the supply's top of 1.98 V, which three recorded attempts showed out of reach and which the kit on this machine can't settle, because it states no voltage rating for its 1.8 V devices (datasheet, device voltages). It also holds the antenna check and the implants' enclosure of diffusion and tap, which the sign-off command does not make and `make antenna` and `make implants` stand in for, the level drift when code 11 follows code 00, which no bench sends yet and which misses the drift row's 1% (datasheet, electrical characteristics), and the parts of the model and the datasheet that follow this work. The LSB current, which missed on the core's own extraction against a schematic reference, is met on the whole IP's, where the drawn reference diode shares the slices' source contacts and its ground is the mirror return's (design review, W3).

![Envelope at the port for codes 11, 10, 01 and 00 in each range at the five corners, every block extracted with the straps (.ci/run on a717ab4, make plots)](doc/levels.png)

![PAM-4 at 250 Mbaud at tt, high range, every block extracted with the straps (.ci/run on a717ab4, make plots)](doc/pam4.png)

## Ports

The top level is `rfdac VDD VSS IREF LOP LON D1 D0 RANGE EN OUTP OUTN`, in `cells/rfdac.spice`.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA sunk by the IP from an external reference. In power-down the pin is open and rises to its source's compliance. |
| LOP, LON | input | 2.45 GHz LO, 0 dBm available from a 50 ohm source on each side, with no DC level needed. Each pin is terminated by 50 ohm to VSS inside and AC coupled to the buffer, whose inputs are biased from the IP's own bias block. |
| D1, D0 | input | MSB and LSB, 1.8 V CMOS; a high bit steers its current to the output |
| RANGE | input | high selects the high range, low the low range (12 dB down); code 11 settles within 1.10 ns of a change either way at every corner, counted from the envelope leaving its old level, not from the RANGE edge, which leads it by the drivers' and the range switch's delay (rangestep bench, .ci/run on a717ab4, every block extracted with the straps) |
| EN | input | high for operation, low for power-down, 1.8 V CMOS. Every static current stops while EN is low, and the drivers wait 355 to 585 ns after EN rises before they release the slices, after a held power-down and after one as short as 5 ns alike (wake and wake_short benches, .ci/run on a717ab4, every block extracted with the straps). |
| OUTP, OUTN | output | open-drain outputs, fed from VDD through the balun's centre tap. The drawn core's own capacitance across OUTP-OUTN is 169 fF at code 11 and at code 00 (cout bench, tt, extracted, `make ctune` of 2026-12-21), which the balun's tuning must absorb, and the top's straps add 9.2 fF from each output to VSS (datasheet, layout and pins). The balun's primary must hold the outputs' common mode at 2f0 as a centre-tapped winding does (the benches couple its halves at k = 0.8), because a common mode left free there reaches the switch gates and costs about 2% of a step of level error (design notes). |

## Blocks

| Block | File | Contents |
|---|---|---|
| rfdac | cells/rfdac.spice | top level, instances only |
| rfdac_bias | cells/rfdac_bias.spice | reference switch and diode, cascode bias, switch-gate common mode, buffer input and tail biases, the power-down switches and the drivers' delayed enable |
| rfdac_lobuf | cells/rfdac_lobuf.spice | 50 ohm termination per side, input AC coupling, resistively loaded NMOS pair, AC coupling to the switch gates |
| rfdac_drv | cells/rfdac_drv.spice | one slice's driver, a NAND3 of its data bit, RANGE and the delayed enable, followed by a tapered inverter chain and an edge resistor |
| rfdac_core | cells/rfdac_core.spice | twelve slices, their tail mirrors, the range switch, bias decoupling, dummies |
| balun | tb/balun.spice | lumped balun and centre-tap feed, the benches' load |
| rfdac (model) | model/rfdac.va | Verilog-A model of the whole IP, with a card for each corner in model/rfdac_CORNER.spice |

Each size has its reason beside the device, mostly a point of the device and gate tables in `tables/`, which `sizing/gen_tables.py` generates from ngspice (`make tables`).

Each block is drawn by its own gdstk script, which draws with the kit's layers, rules and shared steps in `layout/kit.py`, and each has its own configuration of kind analog with DRC, LVS and one row on the block alone. `layout/rfdac.py` places the four blocks and draws the straps between them by hand (`make layout` draws the blocks and the whole IP). Every bench of `signoff/rfdac.toml` simulates the four blocks' capacitance-only extractions, with their parallel fingers merged into copies of one finger (`make extract`), and the whole-circuit benches add the straps through a generated file, `tb/straps.spice`, included beside the top netlist: `make straps` extracts the assembled top (capacitance only) and `layout/straps.py` writes there each top-level net's capacitance beyond the blocks' own extractions, between two top-level nets where the straps couple them and to VSS for the rest (`make straps-update` copies it into `tb/`). The top's configuration holds the committed file equal to the one rebuilt from the layout. The buffer and bias benches load GP and GN with the straps' fixed 30 fF each, which the drawn straps hold within 10%, and the driver bench each steal gate with a 10 fF estimate of its strap.

The core is drawn by `layout/rfdac_core.py`, 248.2 x 57.8 um. The twelve slices stand in one row in the order 5, 1, 9, 8, 0, 4, 6, 2, 10, 11, 3, 7. Every unit has its centroid at the array's centre, and U0 and the two halves of the MSB have nearly equal second moments, so linear and bowl-shaped gradients both cancel. A full dummy slice column, with every terminal on VSS, stands at each end. Each slice column holds, from the bottom, its mirror segment, cascode, steal device and LO row, and each LO row sits in a ring of substrate tap. A tap runs up every gap between columns, strapped on met1 and contacted to every VSS line it crosses. The decoupling capacitors and the range switch sit under the array. The mirrors return their 3.3 mA through a VSS line strapped on met4 and met5 over the lower half of the core (0.2 ohm from end to end in the rc extraction of `signoff/rfdac_core.toml`, design notes, and left out of the picture), with VSS labelled at both ends. VDD is a 4.5 um met2 line, also labelled at both ends, and every via that carries a slice's current has at least two cuts (current densities in the design notes). The switch-gate and output lines run along the top of the slices as two pairs on met2, with VSS lines on both sides of each pair. `signoff/rfdac_core.toml` holds its DRC, LVS and DC rows on the core's resistance-and-capacitance extraction.

![Layout of rfdac_core (make layout-png)](doc/layout.png)

The LO buffer (`layout/rfdac_lobuf.py`, 105.0 x 112.1 um) is drawn as two mirrored halves about its centre line: the terminations and the 1 pF input MIMs at the top by LOP and LON, the 120 um pair with a substrate tap between its halves, two rows of 57 and 56 tail copies centred under it, and the 3 pF output MIMs over GP and GN at the bottom edge, their bottom plates on the drains. GP and GN leave the bottom edge on met4 as a mirrored pair, to reach the core's gate-line pair at the array's centre from above. Its VSS is its own return. `signoff/rfdac_lobuf.toml` holds its DRC, LVS and the LO swing at tt, ss_cold and ff_hot.

The slice driver (`layout/rfdac_drv.py`, 17.5 x 17.1 um) is one cell as wide as a slice column, so that twelve abut in a row over the core's columns. S leaves the bottom edge at the cell's centre on met3, above its steal gate's line; VDD, VSS and EN run across the cell's whole width, and D and RANGE reach the top edge on met3, where the top picks D0 or D1 and RANGE or VDD. The edge resistor sits below VSS with its head under S. `signoff/rfdac_drv.toml` holds its DRC, LVS and both edges at tt, ss_cold and ff_hot, and the fault `drv_output_via_dropped` (S left open) fails its LVS.

The bias block (`layout/rfdac_bias.py`, 132.7 x 59.6 um) sits at the core's left end. Its MOS capacitors fill its left part. The reference diode and its two copies stand in one row at the core's mirror height between dummy fingers, contacted as the core's mirror segments are, and the diode's source and its 20 pF of decoupling return on the reference ground VSSM, a met4 and met5 strap over the block's lower 22.7 um that taps no substrate. VMIR, VCAS and VSSM leave the right edge at the core's own heights, so that the top joins VSSM to the core's mirror return as the Kelvin branch and every other return of the IP goes to the VSS pins apart from it. The PMOS copies share one n-well with their dummies and the hvt switches, and the lvt reference switch sits in its own p-well in a deep n-well ringed by n-well on VDD. `signoff/rfdac_bias.toml` holds its DRC, LVS and the cascode line at tt.

| LO buffer | Driver | Bias |
|---|---|---|
| ![Layout of rfdac_lobuf (make layout-png)](doc/layout_rfdac_lobuf.png) | ![Layout of rfdac_drv (make layout-png)](doc/layout_rfdac_drv.png) | ![Layout of rfdac_bias (make layout-png)](doc/layout_rfdac_bias.png) |

The whole IP (`layout/rfdac.py`, 410.0 x 217.1 um) has the bias 14 um left of the core, the twelve drivers abutted in a row on the core's slice columns, the data and range lines above them with a VDD line between each two, and the LO buffer above the array's centre. VSS is a star: its pin is a met4 and met5 pad in the gap between the bias and the core, which only the core's mirror return (from both of its ends) and the bias's reference ground reach on met5, while the bias's other returns, the drivers and the buffer each reach it on their own straps. GP and GN come down as mirror images to the centre of the core's gate lines, each with a pad that holds it at the benches' 30 fF, and the outputs leave the right edge as a mirrored pair on met5. `signoff/rfdac_top.toml` holds the top's DRC and LVS, the straps' budgets from its extraction, its DC rows on its resistance-and-capacitance extraction, and a dropped via on the GP strap that LVS must catch. `make antenna` checks the top against the kit's antenna rules with Magic, and `make implants` checks each block and the top for the implants' enclosure of diffusion and tap, two sets of the kit's rules that the sign-off command's DRC leaves out. The pins are tabled in the datasheet.

![Layout of the whole IP, with met4 and met5 (make layout-png)](doc/layout_rfdac.png)

## Tools and commands

The sign-off tool `signoff` must be on the PATH. It runs the benches at the locked corners and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. The project also needs ngspice 45, OpenVAF (for the model), Magic, netgen and KLayout (for the drawn blocks), and Python 3.11 with numpy, pytest, gdstk and klayout (matplotlib for `make plots` only).

Compile the Verilog-A model for ngspice (build/model/rfdac.osdi):

    make model

Draw the four blocks and the whole IP, and extract the blocks, with their parallel fingers merged for the benches:

    make extract

Extract the assembled top and write the straps' capacitance beyond the blocks' own, with the straps' budgets, to build/straps/straps.spice, and copy it to `tb/straps.spice`, which the whole-circuit benches include:

    make straps
    make straps-update

Check the whole IP against the kit's antenna rules with Magic's antennacheck, which the sign-off command's DRC leaves out (fails on any violation, and when the check can't run):

    make antenna

Check each drawn block and the whole IP for the implants' 0.125 um enclosure of diffusion and tap (the kit's periphery rules psd.5a, psd.5b, nsd.5a and nsd.5b, butting edges excepted) with KLayout, which the sign-off command's DRC leaves out (fails on any violation, and when the check can't run):

    make implants

Retune the balun at code 11 on the extracted core, which rewrites `tb/ctune.spice`:

    make ctune

Redraw the datasheet's plots and rewrite the model's cards from the last `make signoff`:

    make plots
    make model-cards

Run the PAM-4 demonstration at typical:

    make demo

Run everything that CI runs (table regeneration check, Python tests, layout and extraction, `signoff run` on every configuration):

    make ci

Run the shortest benches once at the nine crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors), outside CI, and table them with their misses in `doc/crossings.md`:

    make crossings

Run the start-up bench with the LO resolved through the supply ramp, at tt and ss_cold, outside CI:

    make startup-lo

Run the wake-up bench of a short power-down with EN low for 2, 3, 4, 5, 10, 50, 100 and 200 ns (CI runs 20 ns), at tt and ss_cold, outside CI:

    make shortpd-lengths

`.ci/run` checks that ngspice, OpenVAF, Magic, netgen and KLayout are present, installs the Python packages (gdstk among them) and calls `make ci`, which draws the four blocks and the whole IP, checks the whole IP's antennas and each block's and the whole IP's implant enclosure, extracts the blocks and the top, writes the straps' capacitance and compiles the model before signing off. `make signoff` runs the six configurations side by side and prints each one's log when all are done. `.ci/run` on a fresh clone of a717ab4 with an empty HOME took 29 minutes 54 seconds on 8 cores, with 182.6 minutes of CPU (user and system time), and ended SIGNOFF PASS on every configuration. On a fresh clone of 2e96baa, whose changes since are the documents and the straps' rows judged at one corner, it took 29 minutes 31 seconds and 176.0 minutes of CPU, with the same figures and verdicts. The whole IP's configuration added about 14 minutes of CPU, most of it the five operating points of its resistance-and-capacitance extraction, about 2 minutes each (design notes). Earlier runs of nearly the same benches spread from 131 to 190 minutes of CPU, so CI's time is read from more than one run (design notes).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the IP's blocks, hand-written SPICE |
| tb/ | benches (plain ngspice decks), the balun, the fixture that the whole-circuit benches share, and the cells and benches shared by the configurations |
| tb/model/ | the model bench's and the eye bench's decks: block runs for the model's parameters, and the whole circuit on transistors or on the model |
| model/ | the Verilog-A model and its card at each corner |
| meas/ | envelope, levels, transitions, symbol decisions, supply power, the eye and the model's parameters, and the benches' post-processors |
| sizing/, tables/ | the table generator, its lookup and the generated tables |
| signoff/ | the configuration, the locked limits (copied, never edited) and the pending list |
| crossings/ | the crossings configuration and the script that tables its runs |
| layout/ | the kit's layers, rules and shared drawing steps, the script that draws each block and the one that assembles the whole IP, the straps' capacitance from the top's extraction, the antenna check, the picture script and the finger merge of the extractions |
| tests/ | Python tests, and the planted faults in tests/faults/ |
| doc/ | design review, design notes and plots |
