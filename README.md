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

Schematic with estimated wire loads, from one whole run of `make signoff` (`signoff run signoff/rfdac.toml`) on 2026-12-20. The typical column is the tt corner (1.8 V, 27 C), and the worst column is the worst of the five locked corners. That run ends SIGNOFF OPEN: every failure is on the pending list.

| Figure | Limit | Typical | Worst (corner) | Bench |
|---|---|---|---|---|
| Code 11 power, high range | at least -10 dBm | -2.95 dBm | -3.41 dBm (ff_hot) | levels |
| Range step | 10.5 to 13.5 dB | 12.34 dB | 12.39 dB (ss_cold) | levels |
| Code 00 below code 11, high range | at least 30 dB | 66.2 dB | 42.4 dB (ss_hot) | levels |
| Code 00 below code 11, low range | at least 30 dB | 66.4 dB | 42.3 dB (ss_hot) | levels |
| Level error 00 / 01 / 10, high range | within 10% of a step | 0.15 / -1.76 / -1.70 % | -2.64% (01, ss_cold) | levels |
| Level error 00 / 01 / 10, low range | within 10% of a step | 0.14 / -0.50 / -0.55 % | 2.30% (00, ss_hot) | levels |
| Level error under mismatch, mean and 3 sigma of 30 samples | within 10% of a step | -2.48% (10, high range) | | levels, tt |
| Worst 10-90% transition of the twelve code changes | at most 1.2 ns | 0.73 ns | 0.75 ns (ss_hot) | steps |
| PAM-4 symbol errors, 48 symbols at 250 Mbaud | 0 | 0 | 0 (every corner) | pam4 |
| Supply power, high range | at most 24 mW | 16.7 mW | | pam4, tt |
| Balun inductor Q, loaded Q, loss | Q 10, loaded Q at most 3 | 10, 1.99, 0.96 dB | | balun |
| Verilog-A model against transistors | within 1 dB | not built | | model |

The block benches print the plan's budgets at every corner. After the bias changes of the design review's findings F1 and F6 they were rerun one bench at a time (`signoff sim signoff/rfdac.toml BENCH --corner CORNER --samples 0`, schematic), so these figures are newer than the table: the LO swing at the switch gates (0.257 V at tt, 0.223 V at ss_cold), the tail headroom at the LO crossing (0.361 V at tt, 0.319 V at ss_cold), the steal window at each corner's own LO crest (0.343 V at tt, 0.161 V at ss_cold), and the drift of the code 01 level from 4 ns to 200 ns after a change (0.41% of a step at tt, 0.68% at ss_hot). The levels bench in the same runs gives code 00 at least 49.7 dB down (ss_hot) and high-range level errors of -2.05% and -2.06% of a step for codes 01 and 10 at tt. That systematic part is traced in the design notes. The steal-gate edges (106 and 107 ps at tt, 83 to 142 ps over the corners) and the unit current ratio (2.000) are from the whole run. After RANGE goes from low to high, code 11 now settles in 0.56 ns at tt and at most 0.64 ns over the corners (rangestep bench, same single runs).

The start-up and device-voltage rows came after that run. Their figures are from `signoff sim signoff/rfdac.toml startup` and `levels` at each locked corner, schematic, 2026-12-20.

| Figure | Limit | Typical | Worst (corner) | Bench |
|---|---|---|---|---|
| Core current 1 us after a 2 us supply ramp, reference rising with the supply | within 1% of the working state | 100.01% | 99.996% (ss_hot) | startup |
| The same, reference arriving 1 us after the supply and rising over 1 us | within 1% of the working state | 100.01% | 99.999% (ss_hot) | startup |
| Largest drain-source voltage of a core device, both ranges | 1.98 V, stretch | 1.803 V | 1.983 V (ff_hot) | levels |
| Largest drain-gate voltage of a core device, both ranges | 1.98 V, stretch | 1.820 V | 2.003 V (ff_hot) | levels |
| Largest drain-source voltage of a device on the outputs | none | 1.719 V | 1.944 V (ff_cold) | levels |

The kit on this machine states no voltage rating for its 1.8 V devices, so the device voltages are printed against the supply's top, 1.98 V, and gate nothing. The largest figures are the supply itself plus a few millivolts: the range inverter's output and a steal gate dip that far below VSS. The outputs swing above VDD at code 11, but the LO device that is off sees at most 1.94 V.

![Levels in each range at the five corners, schematic, from the run above (make plots)](doc/levels.png)

![PAM-4 at 250 Mbaud, tt, schematic, from the run above (make plots)](doc/pam4.png)

## Ports

The top level is `rfdac VDD VSS IREF LOP LON D1 D0 RANGE OUTP OUTN`, in `cells/rfdac.spice`.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA sunk by the IP from an external reference |
| LOP, LON | input | 2.45 GHz LO, 0 dBm available from a 50 ohm source on each side, with no DC level needed. Each pin is terminated by 50 ohm to VSS inside and AC coupled to the buffer, whose inputs are biased from the IP's own bias block. |
| D1, D0 | input | MSB and LSB, 1.8 V CMOS; a high bit steers its current to the output |
| RANGE | input | high selects the high range, low the low range (12 dB down); code 11 settles within 0.64 ns of a change either way at every corner (rangestep bench, `signoff sim`, schematic, after the bias change of finding F6) |
| OUTP, OUTN | output | open-drain outputs, fed from VDD through the balun's centre tap |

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

Run the PAM-4 demonstration at typical:

    make demo

Run everything that CI runs (table regeneration check, Python tests, `signoff run` on every configuration):

    make ci

Run the shortest benches once at the nine crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors), outside CI, and table them with their misses in `doc/crossings.md`:

    make crossings

Run the start-up bench with the LO resolved through the supply ramp, at tt and ss_cold, outside CI:

    make startup-lo

`.ci/run` installs the Python packages and calls `make ci`. A whole run takes about 4 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the IP's blocks, hand-written SPICE |
| tb/ | benches (plain ngspice decks), the balun, and the cells and benches shared by the configurations |
| meas/ | envelope, levels, transitions, symbol decisions and supply power, and the benches' post-processors |
| sizing/, tables/ | the table generator, its lookup and the generated tables |
| signoff/ | the configuration, the locked limits (copied, never edited) and the pending list |
| crossings/ | the crossings configuration and the script that tables its runs |
| layout/ | the script that draws the core, and the one that pictures it |
| tests/ | Python tests, and the planted faults in tests/faults/ |
| doc/ | design review, design notes and plots |
