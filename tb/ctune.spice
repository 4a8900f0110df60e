* Balun tuning capacitance across the primary. With the core's own output
* capacitance (about 0.08 pF across OUTP-OUTN at code 11, from an AC run of the
* core with its switch gates at the common mode) the primary resonates at 2.45 GHz.
.param ctune=0.57p
