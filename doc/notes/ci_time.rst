CI time
=======

The project keeps ``.ci/run`` at 75 minutes or less on 8 cores, with the model's rows in it.

Where the time goes
-------------------

``.ci/run`` on a clean clone of commit 17a869f took 68 minutes, 405 CPU-minutes, almost all of it in
``signoff run``: sorrel_core about 10 minutes (three core_lock runs on the extracted core, so five cores
idle), then sorrel_quad about 57 minutes. In sorrel_quad the nine cal runs take 16 to 24 minutes each and
the six unbalanced ones start last, about 30 minutes in, so the run ends with a few cal runs alone on the
machine. A processor-sharing estimate from the run times gives 54 minutes for sorrel_quad at 8 runs in
flight and 49 minutes at best, for any order.

Attempts
--------

1. The cal bench starts calibration 10 ns earlier, with a 10 ns window before it (kept, before 17a869f).
2. The zero-height ripple pulse that every bench carried set a time point every 5 ns; without it a lock
   run takes 4.4 CPU-minutes at tt against 6.1 (kept, doc/notes/ripple_breakpoints.rst).
3. Both configurations side by side, each with 16 runs in flight, so that the cal runs start at once (commit
   c34dfcd). With 19 ngspice runs on 8 cores each run took about 1.5 times its CPU time alone (a lock run at
   tt 6.5 CPU-minutes against 4.4), so the whole took longer: after 40 minutes no cal run had ended. The
   run was stopped and the change reverted.

The CI run of commit 5ae1c46, with the configurations one after the other again, was green and took 95
minutes, 472 CPU-minutes, while three to four runs of the mismatch record shared the machine. CPU time
sampled from /proc: cal 20.9 to 27.4 minutes a run, lock 6.0 to 7.9, ripple 8.3 to 10.7, trim 12.1 to
14.8, powerup 0.5 to 0.7, and the drawn core's three runs 9.6 to 11.2. The cal runs alone are 209
CPU-minutes, about 26 minutes of the 8 cores.

4. The cal bench with a maximum time step of 8 ps in place of 4 ps. The run took as long (91,635 time
   points at 4 ps, 87,072 at 8 ps, about 23 minutes each at tt with unbalance +1, extracted core), because
   the truncation error at reltol 1e-4 holds the mean step near 2.6 ps. Not kept.
5. The cal bench at reltol 1e-3. Against the same run at 1e-4 (tt, unbalance +1, extracted core, both
   beside other runs on the shared machine) it reached the same code (3) after the same 14 cycles, and read
   42.20 dB against 41.06 dB after calibration, a phase error of -0.78 deg against -0.91 deg, 0.065 dB
   against 0.067 dB of amplitude imbalance and the same power, power-down current and largest Vce. It took
   60,207 time points and 10 minutes against about 22. Kept for the cal bench: its decisions did not
   change, and its rows at 32 dB lie far beyond a difference of about 1 dB. The stretch rows at 40 dB can
   move by that much, so their figures are given with this tolerance stated. The trim bench keeps 1e-4,
   because its rows judge steps of 0.25 deg.

The benches then took the extracted divider and trim DAC. The CI run of commit 6fdab98 shared the machine at
first with six runs of the mismatch record and later with trial runs, and three trim runs and two ripple runs
passed the 30-minute limit, so it was stopped after 109 minutes. CPU time sampled from /proc: lock 15 CPU-minutes
a run at tt, 15 to 22 at slow and 2 to 11 at fast, cal with I and Q balanced 25 at tt, 38.5 at slow and 26 at
fast. On the extracted core each time point costs more: the core bench (core_lock at tt, 20,028 time points)
took 3.8 CPU-minutes on the extracted netlists against 2.3 on the schematics beside it.

6. The KLU sparse solver in place of ngspice's default. Against the default beside it on the same machine,
   the core bench at tt took 2.7 CPU-minutes against 3.8 and gave the same drift to seven digits, and the cal
   bench at tt with unbalance +1 took 20.7 CPU-minutes against 26.8 and gave the same code, rejection and
   phase error to five digits. A lock run at slow (code 32, 11.65 GHz) with KLU gave the figures of the CI run
   above to the last printed digit in 14.0 CPU-minutes. The trim bench's DC sweep and the powerup bench's sweep
   converge with it. Kept for sorrel_quad, sorrel_core and the mismatch record. The lock, trim and ripple
   benches also get a 45-minute limit, because a run of 15 to 25 CPU-minutes passes 30 minutes of wall time on
   a full machine.

The landing CI run of commit 80179cc took 71 minutes. In the CI run of commit 91c255a the runs started in the
order of the rows, so the six cal runs with I and Q moved apart, which belong to a row of the project's own file,
started last, 54 to 57 minutes in, and held the run up for 20 minutes more while two cores stood idle.

7. The lock bench with a maximum time step of 4 ps in place of 3 ps, which cuts its time points from about
   40,000 to 28,400. Against the 3 ps runs of the CI run of commit 91c255a (fast, code 0, 10.3 GHz and slow,
   code 63, 11.65 GHz) the lag of Q read 84.413 against 84.286 deg and 93.438 against 93.488 deg, the drift
   0.058 against 0.060 deg and 0.120 against 0.109 deg, the swing within 0.7 mV, the largest Vce within
   0.4 mV and the lock time 17.592 against 17.592 ns and 4.858 against 5.202 ns. Kept. Moving the supplies'
   fall from 90 to 80 ns as well, which puts the drift window at 60 to 80 ns, raised the drift to 0.485 and
   0.203 deg, because the phase is still settling there at slow; not kept.
8. Gear integration for the cal bench, tried because trapezoidal integration stopped the extracted divider
   with a time step too small at a clock edge (tt, unbalance +1) once the trim DAC of attempt 4 in
   doc/notes/trim_dac_drawn_settling.rst was in. It costs time (at fast with unbalance +1, 65,363 time points
   and 23 minutes against 59,886 and 19 minutes with trapezoidal integration, side by side on the same
   machine) and stopped in its turn at slow with unbalance +1, at a clock edge at 225 ns. Not kept: the
   clock became a smooth source instead (doc/notes/ripple_breakpoints.rst).

The CI run of commit 112a875, with attempt 7 and the smooth cal clock, took 70 minutes and about 490 CPU-minutes
of ngspice: lock 174 in all (7.9 to 11.7 a run, 30,367 to 31,302 time points), cal 163, ripple 83, trim 55,
powerup 6 and the core bench 6. The six cal runs of the project's rows again started last, about 50 minutes in.

9. The lock bench with a maximum time step of 6 ps in place of 4 ps. Against 4 ps beside it on the same
   netlists (commit 8a5f9a1, extracted divider and trim DAC) it read at fast, code 0, 10.3 GHz a drift of
   0.249 against 0.280 deg, a lag of 84.763 against 84.600 deg, a swing of 418.94 against 418.75 mV, a largest
   Vce of 1.4167 against 1.4174 V and the same lock time of 15.65 ns, and at slow, code 63, 11.65 GHz a drift
   of 0.084 against 0.088 deg, a lag of 92.965 against 93.347 deg, 469.01 against 469.71 mV, 1.2970 against
   1.2976 V and 6.23 against 5.89 ns. Time points fell from 30,463 to 21,977 and from 31,086 to 23,579. Kept:
   every difference is small beside the margins of the lock rows.
10. The ripple bench over 103 ns at 4 ps in place of 143 ns at 3 ps, with the spur read over the last four
    ripple periods (40 ns, which hold whole periods of the LO at both band edges) with a plain window in place
    of eight periods with a Blackman-Harris window. On the same netlists at fast and 10.3 GHz, the worst case
    of the CI run of commit 112a875, the reference run read -37.067 dBc (taper, 63 to 143 ns) and -37.114 dBc
    (plain window, 63 to 103 ns of the same run), and the shorter run -37.101 dBc, with 26,178 time points
    against 47,688. Kept.

The run of ``.ci/run`` on a clean clone of commit d420243, with attempts 9 and 10, the model bench and two
more planted faults, took 87 minutes. The mismatch record shared the machine for about half of it (eight runs
at lower priority), so the figure is high by an amount that was not measured. Its runs: lock 21,960 to 23,646
time points, ripple 26,164 to 27,163, trim 64,009, cal 59,670 to 60,752 and the model bench's LO path 40,138.
The planted faults took about 14 minutes at the end, most of it the model bench run of the fault on the trim
DAC's switches, which runs alone.

The run of ``.ci/run`` on a clean clone of commit d72d307, which added twelve lock runs with the slow models
at 85 C (rows lock_slow_hot_*), took 61 minutes with the machine to itself apart from one free-running block
testbench in its first minutes (446 CPU-minutes of user time in all). Its verdict failed on the planted fault
of the trim DAC's switches, whose model bench did not converge in its DAC walk and so gave no figure for the
fault's row; the model bench's DAC walk now uses the trim bench's solver options. The run on commit 01282e3, with
that change, took 73 minutes and ended SIGNOFF OPEN with all planted faults caught; a lock-edge sweep ran
beside it at the lowest priority for most of that time.

The mismatch row was left out of CI. Its bench took 3.1 to 4.2 CPU-minutes a sample, DAC walks included, in
the record run of commit a5d86af, about 110 CPU-minutes for its 30 samples, which would take CI to its 75
minutes or past them. It runs as the record ``make mismatch-irr-record``, and ``signoff/sorrel_mismatch.toml``
runs its first five samples at fast in CI on two cores beside the other configurations.

Not tried, and open: shorter cal runs (the clock is the specification's 100 MHz and the controller needs
14 cycles, so a cal run cannot be shorter than about 230 ns).

The run of ``.ci/run`` on a clean clone of commit 31f2bf9, with the configuration sorrel_mismatch (five
mismatch samples at fast on two cores beside the others), took 32 minutes; sorrel_quad's spec rows took 27
of them (1625 s) and its three planted faults 4 (247 s). The run of commit a99f6b2 took 45 minutes, with
the planted fault iq_buffer_reference_resistor's power-up sweep stopping at 1.5 V at tt; the power-up
bench's gmin steps of commit 9c4e922 mend that sweep, and the fault is caught at fast in the 31f2bf9 run.

The run of commit 6d82ac1 (documents only since 31f2bf9, same figures) also took 32 minutes, with the CPU time of
every ngspice process sampled from /proc each second: 205 CPU-minutes for the spec runs of the three
configurations (lock 84, cal 63, trim 18, ripple 17, mismatch 13, model 4, core 3, power-up 2) and about 6 for
the planted faults. A cal run took 6.1 to 8.5 CPU-minutes against 13.5 to 21.5 in the sampled run of commit
01282e3, which shared the machine with a lock-edge sweep; how much of the difference that accounts for was not
measured.
