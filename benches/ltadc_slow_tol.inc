* Newton tolerance of currents for the benches with slow-mode conversions (function, dc_slow).
* At 1.62 V the default of 1 pA cost each time point about 2.6 times the iterations that the
* same deck needs at 1.8 V. They went with the floating node between the two series PMOS of
* each plate driver of the coarse DACs, which leaks towards VDD while the enables are off.
* 10 pA removes them, and both benches give the same codes with either at every corner (see
* the design failures). dc_fast, which gains little from it, keeps the default.
.option abstol=1e-11
