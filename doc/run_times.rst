Run times
=========

CI may run on a 2-core machine with a 120-minute limit, so the whole ``.ci/run`` is budgeted at
100 CPU-minutes (user plus system) and no single ngspice run may take over 3 minutes. The figures
below were read from ``time -p`` around the named command on this project's 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU (user + system)
     - Conditions
   * - ``env HOME=(empty) CI=true bash .ci/run``
     - 865 s
     - 6015 s (100.3 min)
     - clean clone of commit b866556, alone on the machine, extracted gieva_coarse
   * - the same, second run
     - 978 s
     - 6788 s (113.1 min)
     - clean clone of commit 60d2f8e (documents and the pending list changed only), exit 0,
       SIGNOFF OPEN
   * - the same, third run
     - 1135 s
     - 7949 s (132.5 min)
     - clean clone of commit 3cf6198 (documents changed only since 60d2f8e), exit 0, SIGNOFF
       OPEN, while no other work ran on the machine
   * - ``signoff sim signoff/gieva.toml agc --corner ss_hot --at pin_dbm=-3 --samples 0``
     - 72 s
     - 72 s
     - the slowest agc run of the sign-off, extracted gieva_coarse, smooth clock, Sparse solver
       (KLU since, 10% faster in three runs), one other run
       beside it
   * - the same at ff_hot
     - 75 s
     - 75 s
     - as above
   * - ``signoff sim signoff/gieva.toml thd --corner ss_hot --samples 0``
     - 155 s
     - 155 s
     - the slowest thd run, 40 codes, extracted gieva_coarse, alone
   * - ``signoff sim signoff/gieva.toml loop_fine --corner ss_cold,tt,ss_hot,ff_hot``
     - 
     - 30 s
     - four runs, node hints in place of a 40 us transient operating point
   * - ``signoff run signoff/gieva_coarse.toml``
     - 9.5 s
     - 21 s
     - DRC, LVS, extraction and coarse_bw at three corners

The CPU budget is missed: 100.3, 113.1 and 132.5 CPU-minutes in three runs of nearly the same
tree, so the spread between runs alone is over 30% and the budget needs a large cut, not a trim. Most of it goes to the 30 agc runs (six levels at four
corners and six mismatch samples), about two minutes each with the extracted stage, and to the
ten thd runs. No single run was seen over 3 minutes, but the per-run times of the CI run itself
were not read out, so the slowest agc run at ss_cold with the extracted stage is not known
exactly (155 s with the earlier 110-device extraction).

The agc run's cost is set by its timepoints and by the number of MOS devices. The deck lets the
10 ns step limit and the clock's breakpoints hold the step (trtol 20, chgtol 1 pC), which took a
run from 299 s to 68 s on the schematic. Magic extracts one device per finger, so the stage was
redrawn with fewer, wider fingers (110 to 56 devices a stage). The static benches take a true
operating point from committed node hints, which took a gain run at ss_cold from 210 s to 5 s.
