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

Every unit is four identical slices. In the low range three slices of each unit have their cascodes off and their steal gates held high, so each conducting slice keeps the same tail capacitance for its current in both ranges. The balun is a lumped model and the benches' load, not part of the IP.

## Results

The extracted columns are from one whole CI run, `.ci/run` on a fresh clone of 5da4b85 on 2026-12-20 (`make ci`, which runs `signoff run` on `signoff/rfdac.toml` and `signoff/rfdac_core.toml`). There the drawn core is simulated as Magic extracts it (capacitance only, its parallel fingers merged by `make extract`) and the other blocks as schematics. The typical column is tt (1.8 V, 27 C) and the worst column the worst of the five locked corners. The schematic column is the same benches at tt on the schematic core from the same commit (`signoff sim signoff/rfdac.toml BENCH --corner tt --schematic --samples 0`, where the levels bench was given the schematic's inner-net names). That CI run ends SIGNOFF OPEN: every failure is on the pending list, and the only one is the model row, whose model is not built yet.

| Figure | Limit | Schematic, tt | Extracted, tt | Extracted, worst (corner) | Bench |
|---|---|---|---|---|---|
| Code 11 power, high range | at least -10 dBm | -3.75 dBm | -3.31 dBm | -4.29 dBm (ss_hot) | levels |
| Range step | 10.5 to 13.5 dB | 12.13 dB | 12.05 dB | 11.89 dB (ss_hot) | levels |
| Code 00 below code 11, high range | at least 30 dB (aim 40) | 64.1 dB | 65.7 dB | 50.1 dB (ss_hot) | levels |
| Code 00 below code 11, low range | at least 30 dB (aim 40) | 64.3 dB | 62.1 dB | 50.4 dB (ss_hot) | levels |
| Level error 00 / 01 / 10, high range | within 10% of a step (aim 5%) | 0.19 / -0.63 / -0.60 % | 0.16 / 0.32 / 0.40 % | 2.08% (10, ss_hot) | levels |
| Level error 00 / 01 / 10, low range | within 10% of a step (aim 5%) | 0.18 / -0.22 / -0.26 % | 0.24 / -0.16 / -0.14 % | 0.91% (00, ss_hot) | levels |
| Level error under mismatch, mean and 3 sigma of 30 samples | within 10% of a step (aim 5%) |  | -1.12% (code 01, low range) |  | levels, tt |
| Worst 10-90% transition of the twelve code changes | at most 1.2 ns (aim 0.9) | 0.59 ns | 0.72 ns | 0.74 ns (ss_cold) | steps |
| PAM-4 symbol errors, 48 symbols at 250 Mbaud | 0 | 0 | 0 | 0 (every corner) | pam4 |
| Supply power, high range | at most 24 mW | 17.6 mW | 17.6 mW |  | pam4, tt |
| Level drift 4 to 200 ns after a code change | at most 1% of a step |  | 0.53% | 0.82% (ss_hot) | drift |
| Core current after a supply ramp, reference present / late | 99 to 101% of the working state |  | 100.005 / 100.003% | 99.997% | startup |
| Balun primary Q, loaded Q, loss | Q 10, loaded Q at most 3 |  | 10.0, 1.98, 0.96 dB |  | balun |
| Verilog-A model against transistors | within 1 dB |  | not built |  | model |

The block benches print the plan's budgets at every corner in the same CI run: the LO swing at the switch gates (0.249 V at tt, 0.212 V at ss_hot, at least 0.2 V), the tail headroom at the LO crossing (0.361 V at tt, 0.319 V at ss_cold, at least 0.3 V), the steal window at each corner's own LO crest (0.346 V at tt, 0.162 V at ss_cold, at least 0.15 V), the steal-gate edges (106 and 107 ps at tt, 83 to 142 ps over the corners), the cascode line's excursion (4.1 mV at tt, 6.3 mV at most) and the unit current ratio (2.000). After RANGE changes, code 11 settles within 1.01 ns at every corner (rangestep bench). The largest drain-source and drain-gate voltages of a core device are 1.805 V and 1.820 V at tt and 1.985 V and 2.008 V at most (levels bench). The kit on this machine states no voltage rating for its 1.8 V devices, so these are stretch rows against the supply's top, 1.98 V, missed by a few millivolts where the range inverter's output and a steal gate dip below VSS. The devices on the outputs see at most 1.729 V.

![Levels in each range at the five corners, schematic, from the first cut's whole run (make plots), not yet redrawn for the extracted core](doc/levels.png)

![PAM-4 at 250 Mbaud, tt, schematic, from the first cut's whole run (make plots), not yet redrawn for the extracted core](doc/pam4.png)

## Ports

The top level is `rfdac VDD VSS IREF LOP LON D1 D0 RANGE OUTP OUTN`, in `cells/rfdac.spice`.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA sunk by the IP from an external reference |
| LOP, LON | input | 2.45 GHz LO, 0 dBm available from a 50 ohm source on each side, with no DC level needed. Each pin is terminated by 50 ohm to VSS inside and AC coupled to the buffer, whose inputs are biased from the IP's own bias block. |
| D1, D0 | input | MSB and LSB, 1.8 V CMOS; a high bit steers its current to the output |
| RANGE | input | high selects the high range, low the low range (12 dB down); code 11 settles within 1.01 ns of a change either way at every corner (rangestep bench, the CI run above, extracted core) |
| OUTP, OUTN | output | open-drain outputs, fed from VDD through the balun's centre tap. The drawn core's own capacitance across OUTP-OUTN is 169 fF at code 11 and at code 00 (cout bench, tt, extracted, `make ctune` of 2026-12-20), which the balun's tuning must absorb. The balun's primary must hold the outputs' common mode at 2f0 as a centre-tapped winding does (the benches couple its halves at k = 0.8), because a common mode left free there reaches the switch gates and costs about 2% of a step of level error (design notes). |

## Blocks

| Block | File | Contents |
|---|---|---|
| rfdac | cells/rfdac.spice | top level, instances only |
| rfdac_bias | cells/rfdac_bias.spice | reference diode, cascode bias, switch-gate common mode, buffer input and tail biases |
| rfdac_lobuf | cells/rfdac_lobuf.spice | 50 ohm termination per side, input AC coupling, resistively loaded NMOS pair, AC coupling to the switch gates |
| rfdac_drv | cells/rfdac_drv.spice | one slice's driver, a NAND2 with RANGE followed by two inverters and an edge resistor |
| rfdac_core | cells/rfdac_core.spice | twelve slices, their tail mirrors, the range switch, bias decoupling, dummies |
| balun | tb/balun.spice | lumped balun and centre-tap feed, the benches' load |

Each size has its reason beside the device, mostly a point of the device and gate tables in `tables/`, which `sizing/gen_tables.py` generates from ngspice (`make tables`).

The core is drawn by `layout/rfdac_core.py` (`make layout`), 225 x 53.6 um. The twelve slices stand in one row in a common-centroid order, with U0 in the middle and U1 and U2 alternating on both sides, and an LO-size dummy at each end. Each slice column holds, from the bottom, its mirror segment, cascode, steal device and LO row. The decoupling capacitors and the range switch sit under the array. The switch-gate and output lines run along the top of the array as two pairs on met2, with VSS lines on both sides of each pair. `signoff/rfdac_core.toml` holds its DRC, LVS and the unit ratio on the extracted core, and every bench of `signoff/rfdac.toml` simulates the extracted core.

![Layout of rfdac_core (make layout-png)](doc/layout.png)

## Tools and commands

The sign-off tool `signoff` must be on the PATH. It runs the benches at the locked corners and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names every part not built yet. The project also needs ngspice 45 and Python 3.11 with numpy and pytest (matplotlib for `make plots` only).

Draw the core and extract it, with its parallel fingers merged for the benches:

    make extract

Retune the balun at code 11 on the extracted core, which rewrites `tb/ctune.spice`:

    make ctune

Run the PAM-4 demonstration at typical:

    make demo

Run everything that CI runs (table regeneration check, Python tests, layout and extraction, `signoff run` on every configuration):

    make ci

Run the shortest benches once at the nine crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors), outside CI, and table them with their misses in `doc/crossings.md`:

    make crossings

Run the start-up bench with the LO resolved through the supply ramp, at tt and ss_cold, outside CI:

    make startup-lo

`.ci/run` checks that ngspice, Magic, netgen and KLayout are present, installs the Python packages (gdstk among them) and calls `make ci`, which draws and extracts the core before signing off. The CI run named above took 11 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the IP's blocks, hand-written SPICE |
| tb/ | benches (plain ngspice decks), the balun, and the cells and benches shared by the configurations |
| meas/ | envelope, levels, transitions, symbol decisions and supply power, and the benches' post-processors |
| sizing/, tables/ | the table generator, its lookup and the generated tables |
| signoff/ | the configuration, the locked limits (copied, never edited) and the pending list |
| crossings/ | the crossings configuration and the script that tables its runs |
| layout/ | the script that draws the core, the one that pictures it, and the finger merge of its extraction |
| tests/ | Python tests, and the planted faults in tests/faults/ |
| doc/ | design review, design notes and plots |
