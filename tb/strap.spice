* GP and GN straps from the buffer to the core's gate-line pair
* Both lines are held at 30 fF within 10% in the layout, padded with metal where the route is
* short. The swing wants the largest strap and the steal window the smallest, so the buffer and
* bias benches load the buffer with this one value.
.subckt gate_straps gp gn vss
cgp gp vss 30f
cgn gn vss 30f
.ends gate_straps
