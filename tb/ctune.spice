* Balun tuning capacitance across the primary. With the core's own output
* capacitance (about 0.08 pF across OUTP-OUTN at code 11) the primary resonates
* at 2.45 GHz. The 0.08 pF comes from one AC run of the bias block, the core and
* the balun at tt on the schematic, switch gates held at the common mode, whose
* deck is not kept.
.param ctune=0.57p
