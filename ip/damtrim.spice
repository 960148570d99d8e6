* damtrim macro: the driver with its common-mode loop closed

.include driver.spice

.subckt damtrim inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd vss
xdrv inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cm cm vdd vss driver
.ends damtrim
