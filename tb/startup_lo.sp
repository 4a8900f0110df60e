* startup_lo: the startup bench with the LO running from t = 0, through the supply ramp
.param tlead=5u
.include $ROOT/tb/startup.spice
.end
