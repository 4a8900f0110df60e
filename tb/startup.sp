* startup: core current 1 us after a supply ramp, with the reference present, with it late and with EN late

* the LO runs for 100 ns before each reading, because resolving it through the ramps costs
* about 200 s of CPU a microsecond (startup_lo does, outside CI)
.param tlead=100n
.include $ROOT/tb/startup.spice
.end
