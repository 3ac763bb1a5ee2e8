# Idle current had not settled after the read

Symptom: the first idle bench (benches/idle.sp; low-power idle right after one read, means over
100-200 ns and 200-300 ns; `signoff sim signoff/habsense.toml idle --corner tt -j 1 --out
/tmp/sheet/idle_try`) gave the slice 55.6 nA, then 41.0 nA: still falling by a quarter in 100 ns,
nearly all of it in the columns (32.9 nA of the 41.0). Fast mode had settled (18.861 and 18.859 uA).

Cause: in reset the SA's tail device is off and its tail node floats. A read pulls it to VSS; after
it the node charges back up through the input pair, whose gates (the bitlines, precharged) and
drains (XN, XP, reset to VDD) sit at VDD, in weak inversion, so it slows as it rises. Column 0's
tail was at 1.22 V 20 ns after the read, 1.40 V at 2 us and 1.44 V at 10 us. The slice's mean
current, from a plain ngspice run of the same deck with low power held for 10 us (/tmp/sheet/idle_probe,
ngspice -b probe.sp on the cells of /tmp/sheet/idle_try2): 26.6 nA over 1-1.5 us, 25.6 over
1.5-2 us, 24.4 over 3-5 us, 24.0 over 5-7.5 us, 23.97 over 7.5-10 us. This is the circuit, not
the bench: the idle current after a read depends on how long ago the read was.

A second fault on the way: with a 5 ns largest step (the plain ngspice run; the bench took 2 ns to make
microseconds affordable) the trapezoidal rule rang by +-167 uA from one step to the next on the
slice's ammeter. The means held (200-300 ns: 41.015 nA with 0.1 ns steps, 40.978 nA with 5 ns;
1.5-2 us: 25.646 nA with 2 ns and with 5 ns), but a single sample was meaningless.

Fix: the bench idles 5 us in low power and gives the mean over 4-5 us after the read
(idle_lp_na), with 3-4 us beside it (idle_lp_early_na) to show how far it has settled; it
integrates with Gear (`.option method=gear`). The datasheet states the figure as "5 us after the
last read". Fast mode is taken 290 to 390 ns after its switch, with 190 to 290 ns beside it.
