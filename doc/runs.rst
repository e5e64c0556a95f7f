Record of runs
==============

Every figure in the project's documents comes from the schematic: the leaf cells netlisted from
xschem with their estimated wire loads, and the hand-written parents. No layout exists yet.

Sign-off run
------------

``signoff run signoff/stage.toml`` in a clean clone, through ``.ci/run`` with an empty HOME, on
2026-12-22, on a machine with 8 cores, twice. In the first run the spec check took 1747 s of wall
time with the benches running in parallel and the planted fault's check 700 s (the fault was
caught); its verdict was SIGNOFF FAIL because the row subadc_budget missed and was not yet
listed in signoff/pending. With that row listed, the second run gave the same figures, the spec
check OPEN in 1560 s, the fault check PASS in 725 s, and SIGNOFF OPEN; ``.ci/run`` took 38
minutes and exited 0. The results are in the README's tables. Rows that missed stand in
signoff/pending.

In that run the stability bench at ss_1p08V_m40C reached the operating point for its first
transient only through ngspice's transient fallback, after gmin and source stepping failed. That
transient runs twenty clocked cycles before the amplify-phase bias is read, and the later
operating point for the ac analysis converged by gmin stepping; its bias check passed (summing
nodes within 0.4 mV of VCMI, output common mode within 1.5 mV of VCM).

CPU time at typical
-------------------

Wall time of each run at tt_1p20V_27C in that sign-off run, with eight ngspice runs sharing the
machine, so a lone run is faster. Each ngspice run is single-threaded.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at typical
     - Seconds a run
   * - convert (32 conversions and a 10-cycle settling run)
     - 1
     - 731
   * - testmode (8 readings and a 10-cycle settling run, reltol 1e-4)
     - 10 samples
     - 401 on average, 504 at most
   * - subadc (84 decisions)
     - 10 samples
     - 142 on average, 159 at most
   * - stability
     - 1
     - 26
   * - noise (at 85 C)
     - 1
     - 22
   * - startup (1 us and 100 us ramps)
     - 2
     - 2 to 3
   * - array
     - 10 samples
     - under 1

The aperture bench ran only at ss_1p08V_m40C and ff_1p32V_85C; alone, each of its runs took
about 5 minutes while designing. The switches and clocks benches took 7 s and 15 s a run while
designing.

Runs while designing
--------------------

The leaf cells were first run alone through ``signoff sim`` at tt_1p20V_27C, ss_1p08V_m40C and
ff_1p32V_85C. Those runs are not kept; the figures that matter are the sign-off run's above. The
run of each block's shortest bench at the crossings of the specification's ranges has not been
made yet.
