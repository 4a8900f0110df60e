# RF-DAC: 2-bit PAM-4 at 2.45 GHz, SKY130

The RF-DAC puts unipolar PAM-4 straight onto a 2.45 GHz carrier for a transmitter whose receiver demodulates with a power detector and no carrier recovery. Two data bits set the carrier's envelope to 0, 1/3, 2/3 or 1 of full scale, and a RANGE pin moves the whole scale down by 12 dB. The accuracy of the four amplitudes rests on matching of unit cells, with no trim. The IP is transistors throughout, on the SKY130 kit: the drivers and the range switch are transistor circuits, so there is no RTL, logic block or digital flow.

## How it works

Each bit steers a tail current either into an LO-switched differential pair, which drives the open-drain outputs, or into a low-threshold steal device, which sends it to VDD. The LSB is one unit of four slices and the MSB two such units, all at the same current density, so the steps are equal by construction. A slice holds an LO pair, a neutraliser that cancels the pair's overlap feedthrough, a steal device and one segment of a cascoded tail mirror. In the low range three slices of every unit have their cascodes off and their steal gates held high, so the conducting slice keeps the same tail capacitance for its current in both ranges. A resistively loaded pair buffers the LO onto the switch gates, and a bias block sets every line from the 100 uA reference with no loop.

```
             IREF        RANGE
              |            |
          +---v----+   +---v------------------------------------+
          | bias   |-->| core (drawn)                           |
          +---+----+   |  U0 (LSB)    U1 (MSB)    U2 (MSB)      |     +-------+
              |        |  4 slices    4 slices    4 slices      |---->| balun |--> 50 ohm
LOP/LON --> lobuf ---->|  each slice: LO pair, neutraliser,     |     +-------+
                       |  steal device, tail segment            |  OUTP/OUTN
D0 -----> 4 drv -------|--> U0 steal gates                      |
D1 -----> 8 drv -------|--> U1, U2 steal gates                  |
RANGE --> every drv    +----------------------------------------+
```

The outputs need a balun: a centre-tapped primary fed from VDD, tuned to 2.45 GHz together with the core's own capacitance, that shows a 50 ohm port as 250 ohm across OUTP and OUTN. Every figure below is taken behind the benches' lumped balun (tb/balun.spice), with its loss of 0.96 dB included.

## Ports

The top level is `rfdac VDD VSS IREF LOP LON D1 D0 RANGE EN OUTP OUTN` (cells/rfdac.spice).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA sunk by the IP from an external reference, about 0.82 V at the pin at tt (v_ref of the model bench's DC block run, .ci/run on a717ab4, every block extracted). The pin reaches the reference diode through a switch, which opens while EN is low, so the pin then rises to the reference's compliance. |
| LOP, LON | input | 2.45 GHz LO, 0 dBm available from 50 ohm on each side, ground referenced. Each pin is terminated by 50 ohm to VSS inside and AC coupled, so no DC level is needed. |
| D1, D0 | input | MSB and LSB, 1.8 V CMOS. A high bit steers its current to the output. |
| RANGE | input | high for the high range, low for the low range (12 dB down) |
| EN | input | high for operation, low for power-down, 1.8 V CMOS |
| OUTP, OUTN | output | open drains, fed from VDD through the balun's centre tap |

## Layout and pins

The IP is drawn whole (`layout/rfdac.py`, `make layout`) in 410.0 x 217.1 um (89,013 um2), with its own DRC and LVS in `signoff/rfdac_top.toml`, no antenna violation under the kit's rules (`make antenna`, Magic), and no violation of the kit's implant enclosure of diffusion and tap in any block or the top (`make implants`, KLayout, on the layout of 5853425). Every pin is a label on metal in the top cell, at the edge given below. Places are measured from the layout's lower-left corner.

| Pin | Edge | Place (um) | Layer | Width (um) |
|---|---|---|---|---|
| VDD | right | x 405.5 to 409.5, y 49.5 to 185.2 | met4 | 4.0 |
| VSS | bottom | x 136.4 to 150.4, y 0 to 13.5 (the star) | met4 and met5 | 14.0 |
| IREF | left | y 21.7 | met2 | 0.8 |
| EN | left | y 22.65 | met2 | 0.5 |
| LOP | top | x 259.5 | met3 | 1.0 |
| LON | top | x 289.5 | met3 | 1.0 |
| D0 | right | y 90.45 | met2 | 0.5 |
| RANGE | right | y 91.85 | met2 | 0.5 |
| D1 | right | y 93.25 | met2 | 0.5 |
| OUTP | right | y 62.2 to 64.2 | met5 | 2.0 |
| OUTN | right | y 71.1 to 73.1 | met5 | 2.0 |

VSS is a star, and its pin is the star's centre. The core's mirror sources and the bias block's reference diode share one branch to it, which nothing else joins, and the buffer, the drivers and the rest of the bias each return on their own strap, so that the buffer's 4 to 6 mA doesn't lift the mirror's ground. Connect the chip's ground to the VSS pad itself and its supply to the VDD strap on the right edge, each sized for about 12 mA. OUTP and OUTN leave as a mirrored pair on met5 and should reach the balun as a pair of equal length.

The straps between the blocks add this capacitance, from the top's capacitance extraction beyond the blocks' own (rows of `signoff/rfdac_top.toml` and `make straps` in `.ci/run` on a717ab4):

| Net | Budget | Drawn |
|---|---|---|
| GP, GN | 27 to 30 fF each, equal within 1% | 28.48 and 28.55 fF, 0.25% apart |
| OUTP, OUTN | at most 20 fF each, equal within 1% | 9.21 and 9.14 fF, 0.79% apart |
| the twelve steal lines, driver to gate | equal within 5% | 14.61 to 14.79 fF, 1.18% apart |
| D1, D0 | one load, so that the bits switch together | 40.40 and 62.22 fF, skew 0.26 to 1.21 ps over the corners (dskew bench) |

![Layout of the whole IP, with met4 and met5 (make layout-png)](layout_rfdac.png)

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference | 100 uA into IREF |
| LO | 2.45 GHz, 0 dBm available from 50 ohm per side |
| Symbol rate | 250 Mbaud (4 ns symbols), data edges near 100 ps |
| EN | high; data is sent from 1 us after EN rises |

## Electrical characteristics

The figures are from one whole run, `.ci/run` on a fresh clone of a717ab4, 2026-12-22, which runs `signoff run` on `signoff/rfdac.toml`, on each drawn block's own configuration and on the whole IP's. It simulates the four drawn blocks as Magic extracts them (capacitance only), with the straps between them from the assembled top's extraction, at the five corners of the specification: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 125 C, slow passives), ff_cold and ff_hot (1.98 V, fast passives). Minimum and maximum are over those five corners, and the corner is named beside each. Every figure is from the whole circuit on transistors with every block extracted, except three. The LO swing is from the buffer bench, the extracted buffer into copies of the LO pairs with the core's extracted gate-line capacitance and the top level's fixed 30 fF of strap on each line, which the drawn straps hold within 10%. The model row compares the model with the extracted transistors, and the eye is from the model. The level errors, here and in the mismatch table, are read within 20 ns of the LO's start, with each code held 5 ns (11, 10, 01, 00) and read over the last 1.6 ns of its hold. The levels move after that with how long the LO has run and with the data sent before (the drift row, and the note below the table).

| Parameter | Condition | Min | Typ (tt) | Max | Limit | Bench |
|---|---|---|---|---|---|---|
| Code 11 output power | high range, 50 ohm port | -4.16 dBm (ss_hot) | -3.22 dBm | -2.98 dBm (ff_cold) | at least -10 dBm | levels |
| Range step | code 11, high over low range | 11.90 dB (ss_hot) | 12.04 dB | 12.09 dB (ff_cold) | 10.5 to 13.5 dB | levels |
| Code 00 below code 11 | high range | 49.8 dB (ss_hot) | 64.5 dB | 81.0 dB (ff_cold) | at least 30 dB (aim 40) | levels |
| Code 00 below code 11 | low range | 49.9 dB (ss_hot) | 63.6 dB | 74.9 dB (ff_cold) | at least 30 dB (aim 40) | levels |
| Level error, code 00 | high range, % of a step | 0.03 (ff_cold) | 0.18 | 0.97 (ss_hot) | at most 10% (aim 5%) | levels |
| Level error, code 01 | high range, % of a step | -0.14 (ff_cold) | 0.28 | 1.75 (ss_hot) | within 10% (aim 5%) | levels |
| Level error, code 10 | high range, % of a step | -0.15 (ff_cold) | 0.23 | 1.54 (ss_hot) | within 10% (aim 5%) | levels |
| Level error, code 00 | low range, % of a step | 0.05 (ff_cold) | 0.20 | 0.95 (ss_hot) | at most 10% (aim 5%) | levels |
| Level error, code 01 | low range, % of a step | -0.27 (ss_cold) | -0.12 | 0.05 (ss_hot) | within 10% (aim 5%) | levels |
| Level error, code 10 | low range, % of a step | -0.49 (ss_cold) | -0.24 | -0.04 (ff_hot) | within 10% (aim 5%) | levels |
| Worst 10-90% transition | twelve code changes, both ranges | 0.72 ns (tt) | 0.72 ns | 0.75 ns (ss_cold) | at most 1.2 ns (aim 0.9) | steps |
| PAM-4 symbol errors | 48 symbols, 250 Mbaud, high range | 0 (every corner) | 0 | 0 (every corner) | 0 | pam4 |
| Supply power | PAM-4 run, high range | 13.92 mW (ss_hot) | 18.72 mW | 25.00 mW (ff_cold) | at most 24 mW at tt | pam4 |
| Level drift after a code change | from code 11, sent from the LO's start, to code 01; 4 to 200 ns after, % of a step | 0.37 (ff_cold) | 0.48 | 0.85 (ss_hot) | at most 1% (project) | drift |
| Code 11 settling after RANGE goes high | 10% band, from the envelope leaving its old level | 0.58 ns (ff_cold) | 0.63 ns | 1.10 ns (ss_cold) | at most 5 ns (stretch) | rangestep |
| Code 11 settling after RANGE goes low | 10% band, from the envelope leaving its old level | 0.68 ns (tt) | 0.68 ns | 0.80 ns (ss_cold) | at most 5 ns (stretch) | rangestep |
| Skew of the steal gates | D1 and D0 switched together through 1 kohm, latest minus earliest 50% crossing | 0.26 ps (ff_cold) | 0.55 ps | 1.21 ps (ss_hot) | at most 20 ps (project) | dskew |
| LO swing at the switch gates | peak, each side, 0 dBm LO | 0.224 V (ss_cold) | 0.262 V | 0.296 V (ff_cold) | at least 0.2 V (project) | lobuf |
| Model against transistors | largest of codes 01, 10, 11 in both ranges | 0.03 dB (ff_cold) | 0.07 dB | 0.21 dB (ss_hot) | at most 1 dB (aim 0.5) | model |
| Largest drain-source voltage, core | both ranges | 1.619 V (ss_hot) | 1.800 V | 1.979 V (ff_cold) | at most 1.98 V (stretch) | levels |
| Largest drain-gate voltage, core | both ranges | 1.637 V (ss_hot) | 1.819 V | 2.003 V (ff_cold) | at most 1.98 V (stretch) | levels |

The eye ratio, from the model at tt, is 0.9905 (stretch, at least 0.5), from the same run.

The drift row times one change only. After code 00, as in an idle, code 11 comes up low and rises for about 100 ns, and the row's 1% is then missed: when the tails start or stop conducting, the switch-gate common mode and the cascode line are kicked by a few millivolts and recover over tens of nanoseconds, and the tail current follows them. That figure is from a run outside CI (high range, every block extracted, code 00 held 40 ns from the LO's start and then code 11); no bench of the project sends that history.

Mismatch was run at tt with 30 samples of the kit's mismatch models (fixed seeds) in the same run. The low range spreads about twice as much as the high range, because only one slice of each unit conducts there:

| Code | High range, mean - 3 sigma to mean + 3 sigma | Low range, mean - 3 sigma to mean + 3 sigma |
|---|---|---|
| 00 | 0.14 to 0.22% of a step | 0.15 to 0.24% of a step |
| 01 | -0.27 to 0.93% of a step | -1.04 to 0.96% of a step |
| 10 | -0.42 to 0.84% of a step | -1.34 to 0.71% of a step |

The limit is 10% of a step and the aim 5%.

## Block budgets

The block benches hold the plan's budgets in the same run and at the same corners. They are the project's own rows, not the specification's. Every block is simulated extracted. The driver bench runs the drawn drivers into a stand-in of the steal device and the LO pair, with the drawn steal line's 13.1 fF and 10 fF for the top level's strap, the bias bench loads its buffer with the same 30 fF strap as the buffer bench, and the steps bench is the whole circuit.

| Parameter | Condition | Min | Typ (tt) | Max | Limit | Bench |
|---|---|---|---|---|---|---|
| Tail headroom at the LO crossing | code 11 | 0.312 V (ss_cold) | 0.372 V | 0.424 V (ff_hot) | at least 0.3 V | bias |
| Steal window | above each corner's own LO crest | 0.157 V (ss_cold) | 0.322 V | 0.522 V (ff_hot) | at least 0.15 V | bias |
| Steal-gate rising edge | 10-90% | 89.0 ps (ff_cold) | 110.5 ps | 141.6 ps (ss_hot) | 80 to 150 ps | drv |
| Steal-gate falling edge | 10-90% | 91.0 ps (ff_cold) | 109.4 ps | 139.2 ps (ss_hot) | 80 to 150 ps | drv |
| Cascode line excursion | twelve code changes, high range | 2.5 mV (ss_cold) | 3.9 mV | 5.8 mV (ff_hot) | at most 10 mV | steps |
| MSB over LSB current | DC, high range, capacitance-only view | 2.000 (ss_hot) | 2.000 | 2.000 (tt) | 1.99 to 2.01 | core |
| MSB over LSB current | DC, low range, capacitance-only view | 2.000 (ss_hot) | 2.000 | 2.000 (tt) | 1.99 to 2.01 | core |
| MSB over LSB current | DC, high range, core alone, rc extraction | 2.0001 (tt, ss_cold, ff_hot) | 2.0001 | 2.0001 | 1.99 to 2.01 (aim 0.2%) | core (rfdac_core.toml) |
| MSB over LSB current | DC, low range, core alone, rc extraction | 2.0003 (tt) | 2.0003 | 2.0004 (ss_cold) | 1.99 to 2.01 (aim 0.2%) | core (rfdac_core.toml) |
| MSB over LSB current | DC, high / low range, whole IP, rc extraction |  | 2.0003 / 2.0003 |  | 1.99 to 2.01 | dc (rfdac_top.toml) |
| LSB current | DC, high range, whole IP, rc extraction |  | 1079.25 uA |  | within 1% of 1085 uA at tt | dc (rfdac_top.toml) |
| Core current after a supply ramp | reference with the supply, % of the working state | 99.963 (ss_cold) | 100.000 | 100.005 (ff_hot) | 99 to 101% | startup |
| Core current after a supply ramp | reference 1 us late, % of the working state | 99.995 (tt) | 99.995 | 100.006 (ff_cold) | 99 to 101% | startup |
| Core current 1 us after EN rises | EN 1 us after the supply and the reference, % of the working state | 99.929 (ss_cold) | 99.998 | 100.005 (ff_cold) | 99 to 101% | startup |

The LSB current on the whole IP's resistance-and-capacitance extraction is 0.5% below the 1085 uA of the schematic that the row is centred on, where the row allows 1%. The drawn reference diode's fingers are contacted as the mirror segments are, and its ground is the mirror return's, which the top straps at both ends to the VSS star. The mirror segments' sources at code 11 lie 0.21 mV apart and 0.48 mV above the reference diode's source on average (dc bench, design notes). On the core's own extraction against a schematic reference the same row read 1069.1 uA, 1.5% low, and three recorded attempts (signoff/attempts) didn't reach it.

## Power

The supply power in the high range, over the PAM-4 run, is 18.72 mW at tt, the balun's feed and the reference included, against 24 mW. Over the corners it follows the supply and the poly:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply power, PAM-4 run (mW) | 18.72 | 14.00 | 13.92 | 25.00 | 24.43 |

The specification's 24 mW holds at tt. At the fast corners, 1.98 V with low-resistance poly, the IP takes 24.43 to 25.00 mW, where no limit applies. The bias block and the LO buffer take 6.63 mA at tt (the model bench's LO block run at tt, same run), and the core 3.3 mA at full scale, from the balun's feed or through the steal devices. The drivers draw current only on data edges, 517 uA at tt for eight drivers toggling every 4 ns into their steal gates (driver bench).

## Power-down

EN low powers the IP down while the LO may keep running, the data may toggle and the reference may stay on. The IREF pin is switched open and the internal mirror line is pulled to VSS, so the IP sinks none of the reference, and the pin rises to the reference's compliance. The cascode line, the switch-gate common mode and the buffer's biases are pulled to VSS, the PMOS copies of the reference have their gate line pulled to VDD, and the two resistor paths from VDD (the common-mode divider and the buffer's tail resistor) are opened by switches at their top. The drivers take EN through a delay, and at once when it falls, so every steal gate sits high and toggling data draws nothing. The core's range bleeds are gated by EN too.

When EN rises, the reference charges the mirror line before the cascode line has turned the reference's own cascode on, so the line overshoots by 94 to 130 mV over the corners (wake bench). The drivers therefore see EN through a delay of about 0.45 us (poly into MOS gate), and the overshoot goes to VDD through the steal devices and never reaches the outputs. The delay is reset within 5 ns of EN falling, so every power-down of 5 ns or more ends with the whole delay. The power-down benches feed IREF from a PMOS-mirror reference on a supply of its own, with the LO running from its 50 ohm sources and both data bits toggling, and take every current from a transient. The figures below are from .ci/run on a717ab4, with every block extracted (capacitance only) and the straps.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| Supply current, EN low | VDD pin and the balun's feed, larger of the two ranges | 0.079 uA | 0.068 uA | 0.27 uA | 0.057 uA | 0.35 uA | at most 1 uA | pd |
| IREF current, EN low | into the pin, larger of the two ranges | 0.2 nA | 16 pA | 3 nA | 0.08 nA | 0.19 uA | at most 1 uA | pd |
| Drivers' enable after EN rises | 50%, after a held power-down | 446.5 ns | 478.6 ns | 585.4 ns | 355.4 ns | 473.9 ns |  | wake |
| Wake-up | code 11 within 1% of its settled envelope, after EN rises from a held power-down | 448 ns | 481 ns | 589 ns | 357 ns | 475 ns | at most 1 us | wake |
| Wake-up overshoot | envelope over settled code 11, after a held power-down | 0.03% | 0.03% | 0.03% | 0.05% | 0.02% | at most 10% | wake |
| Drivers' enable after a 20 ns power-down | 50%, LO off | 446.4 ns | 478.5 ns | 585.4 ns | 355.4 ns | 474.1 ns |  | wake_short |
| Wake-up after a 20 ns power-down | core's summed current within 1% of its settled value, LO off | 451 ns | 482 ns | 612 ns | 357 ns | 486 ns | at most 1 us | wake_short |
| Wake-up overshoot after a 20 ns power-down | core's summed current over its settled value, LO off | 0.0001% | 0.001% | 0.0001% | 0.003% | 0.002% | at most 10% | wake_short |
| Shut-down | code 11 over the port's envelope from 100 ns after EN falls | 117.5 dB | 116.2 dB | 114.8 dB | 119.6 dB | 118.7 dB | at least 60 dB | shutdown |

After a 20 ns power-down at tt with the LO resolved, the port envelope is within 1% of code 11 448.3 ns after EN rises and overshoots by 0.02% (wake_short_lo bench, same run). The short power-down's release comes within 0.3 ns of the held one's at every corner. Power-downs shorter than 5 ns leave part of the delay, but the bias has hardly moved by then (design notes). The port is 60 dB below code 11 within 3.0 to 4.0 ns after EN falls, because the drivers release the steal gates at once. At ff_hot the idle current is leakage of the off devices, and the reference's current is the pin's leakage through the open switch.

## Range change

RANGE may change while data is sent. Code 11 settles within 10% of its step 1.10 ns after RANGE goes high (ss_cold) and 0.80 ns after it goes low (ss_cold), at the worst corner (rangestep bench, same run). Both times are counted from the envelope leaving its old level's 10% band, not from the RANGE edge, which leads it by the delay through the drivers and the range switch.

## Plots

![Envelope at the 50 ohm port for codes 11, 10, 01 and 00 in each range, at the five corners (levels bench, .ci/run on a717ab4)](levels.png)

![PAM-4 at 250 Mbaud at tt, high range: port voltage and its envelope, with the symbols sent (pam4 bench, .ci/run on a717ab4)](pam4.png)

![The slowest of the twelve code changes at the corner where it is slowest, with the 10% bands about the old and new levels (steps bench, .ci/run on a717ab4)](transition.png)

![Square-law detector output over each of the 511 PRBS-9 symbols at tt, on the model and on the ideal DAC (eye bench, .ci/run on a717ab4)](eye.png)

![Layout of the drawn core, 248.2 x 57.8 um, with the mirror return's met4 and met5 strap left out of the picture (make layout-png)](layout.png)

![Layout of the LO buffer, 105.0 x 112.1 um (make layout-png)](layout_rfdac_lobuf.png) ![Layout of the slice driver, 17.5 x 17.1 um (make layout-png)](layout_rfdac_drv.png)

![Layout of the bias block, 132.7 x 59.6 um (make layout-png)](layout_rfdac_bias.png)

## Designing the balun

The core's output capacitance across OUTP and OUTN is 169.1 fF at code 11 (the model bench's AC block run at tt, .ci/run on a717ab4) and 169.1 fF at code 00 (cout bench, tt, `make ctune` of 2026-12-21), so it barely moves with the data. The balun's primary resonates with that capacitance plus its own tuning capacitance at 2.45 GHz. In the benches the primary has 100 ohm of differential reactance at 2.45 GHz and Q 10, the port is shown as 250 ohm across it, so the tank is 200 ohm and its loaded Q is 2, and a tuning capacitance of 0.470 pF brings code 11 to its largest power (ctune bench at tt, `make ctune` of 2026-12-21; the tuning row of .ci/run on a717ab4, with the straps, puts it 0.0012 dB from the sweep's best). A current-driven tank loses R_tank over R_port, so a higher port resistance across the primary costs less than a matched design would suggest.

The primary must be one centre-tapped winding whose halves are coupled, as a real transformer's are. The pairs' currents carry a large common mode at 2f0, and two uncoupled halves let the outputs swing with it. That swing reaches the switch gates through the pairs' overlap and moved codes 01 and 10 about 2% of a step low. The benches couple the halves at k = 0.8, which leaves 6 ohm of common-mode impedance at 2f0. `make ctune` retunes the benches' balun for a changed core.

## Device voltages

These figures are from the levels bench of .ci/run on a717ab4. The kit on this machine gives no voltage rating for its 1.8 V devices, so the levels bench holds the largest drain-source and drain-gate voltage of any core device to the supply's top, 1.98 V, as two stretch rows. At 1.98 V a device with its terminals on both rails already sits at the bound, so these rows measure how far rail-held nodes ripple past their rails.

| Figure | tt | Max (corner) | Bound |
|---|---|---|---|
| Largest drain-source voltage | 1.800 V | 1.979 V (ff_cold) | 1.98 V, met |
| Largest drain-gate voltage | 1.819 V | 2.003 V (ff_cold), 2.001 V (ff_hot) | 1.98 V, missed |
| Largest drain-source voltage of the devices on the outputs | 1.580 V | 1.697 V (ff_hot) | none |

The range inverter's output is held a millivolt or two off its rails by two long bleed devices, so its ripple stays inside them. The drain-gate figure comes from a steal gate, which dips below VSS while the tail moves at 2f0, and from the RANGE input, which rises 5.6 mV above VDD through the bench's 1 kohm. Three recorded attempts on the drivers brought it to 1.9905 V at best, at the cost of the drivers' edge row, so it stands as out of reach. The drivers as now built split their third stage so that the output NMOS lets go after the PMOS turns on, which took it from 2.003 V to 2.001 V with the edges inside their row. The drawn driver, whose wiring slows its output stage's gates, reads 2.004 V, and 2.003 V with the straps on the assembled top, where the data lines are shielded from RANGE (design notes).

## The model

`model/rfdac.va` is a behavioural model of the whole RF-DAC in Verilog-A, with the same ports. It is continuous (no event functions), so OpenVAF compiles it and ngspice runs it. A PRBS-9 run of 2 us takes about half a minute, against hours on transistors. Its equations follow the circuit:

- Each bit's current is its unit current at the reference, scaled by the current that IREF sinks, and switched on by a smooth step of its data pin with a first-order lag (the driver and the tail's delay).
- The LO buffer is a tanh limiter into one pole, whose bandwidth moves with the share of slices conducting because a conducting pair loads the gate lines more.
- Each pair's devices are exponential in their gate-source voltage, with the slope that gives the DC split tanh(v_gate / v_sw). Each bit's tail node is a state: its capacitance charges through the conducting device as the LO rises and discharges only through the mirror, so at 2f0 the pairs run partly class C and deliver about 1.4 dB more at the carrier than hard switching of their DC current would (the model bench's LO block run at tt in make signoff on b2d130e: 4.90 mA at the carrier across the outputs from 3.25 mA of tail current, where hard switching gives 4.14 mA).
- The outputs carry the LO feedthrough as a capacitance, their capacitance to VSS and across, and the pairs' mean conductance while they switch.
- A stolen tail is drawn from VDD, and the bias and buffer take a static current.

The model bench (`model`) takes every parameter from simulations of the blocks at the same corner, never from the whole circuit that it is compared with. It then runs the levels sequence on the transistors and on the model behind the same balun, in both ranges. Its figure is the largest difference in output power over codes 01, 10 and 11 (.ci/run on a717ab4, model against the transistors with every block extracted and the straps):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model less transistors, largest of six (dB) | 0.07 | 0.12 | 0.21 | 0.03 | 0.05 |

The limit is 1 dB at every corner (aim 0.5 dB). The model does not carry the level errors of mismatch, code 00's leakage beyond the feedthrough, harmonics at the output, the supply's effect on anything but the data threshold, or a range change beyond the data path's lag.

To use it in ngspice, compile it with `make model` (OpenVAF, build/model/rfdac.osdi), load it before the netlist (`osdi build/model/rfdac.osdi` in .spiceinit, or `pre_osdi` in a control block), and instantiate it with the card of a corner:

```
.option method=gear
.include model/rfdac_tt.spice
ndac vdd 0 iref lop lon d1 d0 range outp outn rfdac_model
```

Run it with Gear integration. Under the trapezoidal rule the tail-node states can ring from the first step, and for some cards the time step then collapses to femtoseconds (design notes). The model has no EN pin yet and behaves as the IP with EN high. It also draws its static current with no supply and sources current from IREF when the pin is pulled low, so it does not yet describe a supply ramp, a power-down or a shared reference. Its repairs at those limits follow the drawn IP.

`model/rfdac_CORNER.spice` holds the card that the model bench took at each corner from its block runs, with every block extracted (.ci/run on a717ab4, written by `make model-cards`). The parameter table below gives the tt card. Without a card the module's defaults are the tt figures.

| Parameter | Meaning | tt |
|---|---|---|
| i_lsb_high, i_msb_high | LSB and MSB current at the reference current, high range | 1087.5 uA, 2174.9 uA |
| i_lsb_low, i_msb_low | the same in the low range | 271.9 uA, 543.7 uA |
| i_ref, v_ref, r_ref | IREF pin: current at which the bit currents hold, its voltage there, and its slope | 100.98 uA, 0.821 V, 1255 ohm |
| r_in, c_in | LO pin termination, each side to VSS | 49.0 ohm, 199 fF |
| lo_gain, lo_swing | buffer: small-signal gain from the pins across to the switch gates across, and its limit | 1.711, 0.586 V |
| lo_bw, lo_bw_idle | buffer pole with every slice conducting, and with none | 4.05 GHz, 4.29 GHz |
| v_sw | LO pair's switching voltage across the gates (split 0.88 at v_sw, DC) | 149.6 mV |
| c_slice | tail capacitance of one conducting slice | 105.7 fF |
| c_ft | LO feedthrough from each gate line to its own output, less the neutraliser's | 0.20 fF |
| c_out, c_across | output capacitance to VSS on each side, and across | 253 fF, 42.6 fF |
| g_across | pairs' mean conductance across the outputs while switching | 130 uS |
| threshold, width | data and RANGE threshold as a share of VDD, and the width of its smooth step | 0.474, 20 mV |
| tau | first-order lag from a data pin to its tail current | 546 ps |
| i_static | supply current of the bias and the buffer | 6.63 mA |

## Eye

The eye bench sends all 511 symbols of PRBS-9 (two bits a symbol) at 250 Mbaud through the model and through an ideal DAC, whose unit currents are exactly 1 and 2 and switch with no lag, each behind the same balun and an ideal square-law detector (the port voltage squared, averaged over one carrier period). The eye height is the smallest detector output of the upper level less the largest of the lower level, at the one sampling instant in the symbol that opens the worst eye most. The ideal DAC is scaled to the model's full scale, held for 16 ns before the pattern, so the ratio shows only how far the eyes close. At tt the worst eye over the ideal DAC's same eye is 0.9905 (.ci/run on a717ab4), against the stretch row's 0.5. The eyes open fully before the end of each symbol, and the sampling instant that the measurement picks is near that end.

## What is not met

Every row of the specification is met at every corner, on transistors with every block extracted and the straps between them, and the model row and the eye on the model are met too. The power-down rows are met at every corner, and the whole IP's DC rows on its resistance-and-capacitance extraction at tt. One row of our own stands open, and one case has no row yet:

- The stretch row on the core's largest drain-gate voltage reads 2.003 V at ff_cold and 2.001 V at ff_hot against the supply's top of 1.98 V, and 2.007 V at the fast, cold crossing with high-resistance passives (`make crossings` on f3725e6, doc/crossings.md). Three recorded attempts showed it out of reach without breaking the drivers' edge row, so it stays in `signoff/pending` with its best figure. It will mean more once the kit's rating for its 1.8 V devices is available.
- The level drift after code 00 has no row or bench: code 11 then rises for about 100 ns, past the drift row's 1% (the note below the electrical table). It stands in `signoff/pending`.

The nine crossings of the specification's ranges (`make crossings` on f3725e6, outside CI, tabled in doc/crossings.md) were run with every block extracted and the straps from the assembled top. Every row holds there but that stretch row. The thinnest margins are the LO swing, 12.5 mV over its 0.2 V at slow transistors and 1.62 V with low passives, the steal window, 7.0 mV over its 0.15 V with fast NMOS and slow PMOS at -40 C and 1.62 V (6.6 mV at the ss_cold corner), the tail headroom, 12.5 mV at ss_cold, and the drivers' edges, 89 to 142 ps at the corners and crossings against 80 to 150 ps. The LSB current on the whole IP is 5.1 uA above the bottom of its row.

Not run: density checks (signoff runs them only on finished tiles), substrate coupling (the extraction puts every body on an ideal VSS, and Magic merges every ground that taps the substrate, so the VSS star is in the drawing and not in the extraction's connectivity), and noise (ngspice has no periodic noise analysis, and the transistors are silent in a transient). The antenna check is Magic's (`make antenna`), and the implants' enclosure of diffusion and tap is checked with KLayout (`make implants`), because the sign-off command's DRC leaves both out. The startup bench with the LO resolved through the supply ramp runs outside CI (`make startup-lo`).
