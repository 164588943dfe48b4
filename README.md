# sorrel-quad

sorrel-quad is a self-calibrating quadrature LO generator for a 5 GHz WLAN receiver on IHP SG13G2.
It divides a 10.3 to 11.65 GHz differential tone by two in an injection-locked ring of two npn13G2
emitter-coupled pairs, with the tone injected into the ring's tails, and delivers I and Q at 5.15 to
5.825 GHz to the switching quads of a Hartley image-reject receiver. The I-Q phase is trimmed by a
6-bit current DAC that steers current between the two tails while their sum stays constant. At
start-up the controller `sorrel_cal` searches the trim code twice through a sum and difference
detector and a StrongARM comparator, the second time with Q inverted at the detector, and sets the
rounded mean of the two results, which cancels detector and comparator offset where the phase per
code is uniform. The detector and comparator are then powered down.

```
              iref            code[5:0]
               |                  |
               v                  v
            +------+   ib_dac  +----------+
            | bias |---------->| trim_dac |
            +------+           +----------+
                                 |    | itail_a, itail_b
 lo_in_p/n  +-----------+  2f    v    v        I, Q      +----------------------+   i_p/n, q_p/n
 ---------->| lo_buffer |----->+---------+------------->| iq_buffer (x2)       |--+--------------> quad loads
 50 ohm     +-----------+       | divider |              | limiter, followers   |  |
                                +---------+              +----------------------+  |
            cmp_out  +-----------+  s, d  +------------------+   taps at the quad bases
   logic <-----------| strongarm |<-------| sumdiff_detector |<----------------------+
            cmp_clk  +-----------+        +------------------+  q_inv, det_en
```

## Results

The figures of `sorrel_quad` below are from `signoff run signoff/sorrel_quad.toml` in a run of `.ci/run` on
a clean clone of commit 31f2bf9 (2026-12-22), with the divider and the trim DAC taken from the extraction of
their layouts (`layout/core.py`, parallel units merged by `layout/reduce.py`) and the other blocks from their
schematics in `cells/`. The model figures are those of the Verilog-A model fitted in the same run. The bench
is the one that printed the figure, and the worst corner is given with the other two in parentheses where
they differ.

| Row | Limit | Worst (others) | Where | Bench | Status |
|---|---|---|---|---|---|
| cal_tt | ≥ 32 dB | 65.2 dB | tt | cal | met |
| cal_irr | ≥ 32 dB | 53.8 dB (tt 65.2, slow 61.5) | fast | cal | met |
| cal_unbalanced | ≥ 32 dB | 35.9 dB (fast -1 38.3, slow 57.5 and 63.0, tt 46.7 and 48.1) | fast, unbalance +1 | cal | met |
| cal_unbalanced_before | ≤ 32 dB | 31.0 dB (tt 30.5, fast 29.9) | slow, unbalance +1 | cal | met |
| cal_cycles | ≤ 16 cycles | 14 | every corner | cal | met |
| irr_before | reported | 44.6 dB (tt 47.2, slow 45.6) | fast | cal | stretch, reported |
| irr_stretch | ≥ 40 dB | 53.8 dB (tt 65.2, slow 61.5) | fast | cal | met (stretch) |
| irr_stretch_unbalanced | ≥ 40 dB | 35.9 dB (fast -1 38.3, slow 57.5 or more, tt 46.7 or more) | fast, unbalance +1 | cal | missed (stretch), pending |
| power | ≤ 40 mW | 38.6 mW | tt | cal | met |
| powerdown | ≤ 1 uA | 0.032 uA (tt 0.007, slow 0.012) | fast | cal | met |
| vce | ≤ 1.5 V | 1.43 V (tt 1.33, slow 1.29) | fast | cal | met |
| vce_quasi_static | ≤ 1.5 V | 1.28 V (tt 1.05, slow 1.06) | fast | powerup | met |
| lock | ≤ 2 deg | 0.300 deg (tt 0.231, slow 0.181) | fast | lock | met |
| quadrature | 0 to 180 deg | 79.5 to 100.1 deg | slow | lock | met |
| swing | ≥ 300 mVpp | 407 mVpp (tt 432, slow 466) | fast, code 63, 11.65 GHz | lock | met |
| startup | ≤ 50 ns | 17.6 ns (tt 17.6, slow 9.0) | fast and tt, code 32, 10.3 GHz | lock | met |
| vce_band | ≤ 1.5 V | 1.41 V (tt 1.34, slow 1.30) | fast | lock | met |
| trim_span_low | ≥ 6 deg | 6.52 deg (tt 9.17, slow 9.76) | fast | trim | met |
| trim_span_high | ≥ 6 deg | 6.42 deg (tt 9.11, slow 10.00) | fast | trim | met |
| trim_step | ≤ 0.25 deg | 0.714 deg (tt 0.670, slow 0.585) | fast | trim | missed, out of reach (three recorded attempts), pending |
| ripple | ≤ -35 dBc | -36.6 dBc (tt -36.7, slow -37.1) | fast, 10.3 GHz | ripple | met |
| model_agree | ≤ 0.5 deg | 0.409 deg | tt, code 63 | model | met |
| mismatch_irr | ≥ 32 dB | not run in CI | | mismatch | pending, see below |
| logic_bench | 0 failures | 0 | RTL | logic | met |
| logic_reset | 0 unknown outputs | 0 | RTL | reset | met |
| flow_setup | ≥ 0 ns | 5.93 ns | slow Liberty corner | flow | met |
| flow_hold | ≥ 0 ns | 0.090 ns | fast Liberty corner | flow | met |
| flow_route | 0 violations | 0 | routed | flow | met |

The project's own rows beside them:

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| trim_monotonic | ≥ 0 deg | 0.092 deg, at code 31 | tt, model | model | met |
| controller_power | ≤ 0.1 mW | 0.035 uW (168 uW with the clock running) | typical Liberty corner | flow | met, see below |
| lock_slow_hot_low | ≤ 2 deg | 0.248 deg | slow models at 85 C, 2.375 V, code 0, 11.65 GHz | lock | met |
| lock_slow_hot_high | ≤ 2 deg | 0.276 deg | slow models at 85 C, 2.625 V, code 0, 11.65 GHz | lock | met |
| quadrature_slow_hot_low | 0 to 180 deg | 85.3 to 94.1 deg | slow models at 85 C, 2.375 V | lock | met |
| quadrature_slow_hot_high | 0 to 180 deg | 84.5 to 95.0 deg | slow models at 85 C, 2.625 V | lock | met |

The cal bench takes image rejection both from the LO fundamentals at the quad bases and through the
receiver's quads, from two small RF tones (doc/notes/irr_through_quads.rst), and the rows take the lower
figure. The trim DAC steers 49 % of each tail (doc/notes/trim_range_mismatch.rst). At fast with I and Q moved
4 deg apart the loop ends at code 4 with unbalance +1, where the steps are coarsest, and reaches 35.9 dB, which
meets the 32 dB row and misses the 40 dB stretch (signoff/pending, irr_stretch_unbalanced_fast).

In that run sorrel_core and sorrel_mismatch ended SIGNOFF PASS, and sorrel_quad ended SIGNOFF OPEN: every
row was met except the two on the pending list, trim_step, out of reach by three recorded attempts
(`doc/notes/trim_attempt_*.rst`), and mismatch_irr, which runs as a record (below). All four planted faults
were caught: `tests/faults/iq_buffer_reference_resistor.patch` (power-up row vce_quasi_static),
`tests/faults/dac_msb_switch_narrow.patch` (row trim_monotonic, through the model's bit currents), the
controller fault `tests/faults/second_pass_not_inverted.patch` (row logic_bench), and the layout fault
`tests/faults/dac_unit_wrong_tail.patch` of sorrel_core.

The mismatch row runs as a record and not in CI, because its 30 samples take about 110 CPU-minutes, which
would take CI to its 75 minutes or past them (`make mismatch-irr-record`, doc/records/mismatch_irr.md). Its
bench simulates each sample's own DAC currents, phase curve and fit, runs the controller's searches on the
sample's model and then the transistors at the code reached, but takes the detector's and comparator's
offsets as zero. In its run on commit a5d86af, 29 of the 30 samples ran to the end and met 32 dB (lowest
37.5 dB, fast), and slow sample 3 stopped in both of its DAC walks, which fails the row. Every sample's trim
range reaches at least 3.46 deg past quadrature at its nearer end. The configuration `sorrel_mismatch` runs
the first five samples at fast in CI and holds that range margin to at least 1.3 deg, the detector's skew
and offset budgets (row mismatch_range_fast); with the trim DAC steering 40 % of each tail, fast sample 5
read -0.31 deg there, its untrimmed error lying beyond its range (doc/notes/trim_range_mismatch.rst).

| Row of `sorrel_core` | Limit | Worst (others) | Where | Netlist | Status |
|---|---|---|---|---|---|
| core_lock | ≤ 2 deg | 0.137 deg (tt 0.060, slow 0.014) | fast | extracted divider and trim DAC | met |

DRC of both cells has no errors, both merged extractions match their schematics and layouts in LVS, and the
planted layout fault `tests/faults/dac_unit_wrong_tail.patch` is caught (same CI run).

`doc/records/crossed_corners.md` holds every block testbench at the three locked corners and the four
crossings of the specified ranges (cells of commit c34dfcd). `doc/records/mismatch.md` is an older, partial
record (4 of its 10 seeds a corner, no loop runs, schematic of commit 17a869f).

Rows not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst`, and the design
notes, each failure with its cause and fix, are in `doc/notes/`.

## Running it

The tools are ngspice 45 with its d_cosim code model, OpenVAF, Icarus Verilog 13, the OpenROAD flow
scripts under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 and `signoff`, the sign-off
command installed on the machine. The Makefile installs the pinned Python packages of `requirements.txt`
before anything that needs them. signoff judges every row of `signoff/sorrel_quad.limits.toml` and prints a
verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The main job, on a fresh clone: the packages, the controller, the drawn core and its extraction, the phase
model, then the whole circuit calibrating itself at the typical corner (three runs, I and Q balanced and
moved apart either way):

    make main

The tests and the whole sign-off, as CI runs them:

    make check

`make check` builds everything, runs the measurement tests with pytest, and then `signoff run` on every
configuration in `signoff/`. `.ci/run` checks that the tools are present and runs `make check`.

`.ci/run` took 32 minutes on 8 cores on a clean clone of commit 31f2bf9 and again on commit 6d82ac1 (same
figures in every row), against the 75 minutes that the project keeps to, with the five mismatch samples of
`sorrel_mismatch` on two cores beside the other configurations. The bench table below is from the run of
6d82ac1: the time points of every run read from its waves, and the CPU time of every ngspice process sampled
from /proc each second while that CI ran, summed over each run's folder. The spec runs took 205 CPU-minutes
and the planted faults about 6 more.

| Bench | Runs | Time points a run | Simulated | CPU-minutes a run |
|---|---|---|---|---|
| lock | 30 (3 corners, 2 band edges, codes 0, 32 and 63; 12 more with the slow models at 85 C at both supplies) | 20,976 to 23,579 | 120 ns, steps of at most 6 ps | 2.2 to 3.6 |
| ripple | 6 (3 corners, 2 band edges) | 25,987 to 27,113 | 103 ns, 4 ps | 2.5 to 3.4 |
| trim | 3 | 64,009 | 128 ns, 2 ps, after a DC sweep of the 64 codes | 5.7 to 6.5 |
| cal | 9 (3 corners, unbalance 0, +1 and -1) | 59,392 to 60,358 | 237 ns, 4 ps, reltol 1e-3, with the controller in Icarus | 6.1 to 8.5 |
| model | 1 (tt) | 39,966 in the LO path | DAC walk, 154 ns of the LO path at 4 ps, the model at 64 codes | 4.2 |
| powerup | 6 (3 corners, iref from 0 V and from 1.5 V) | 4,751 to 5,251 | DC sweep of vcc up and down | 0.4 |
| mismatch (sorrel_mismatch) | 5 (fast, samples 1 to 5) | 23,621 to 23,706 in the session's transient | DAC walks, then 93 ns from the supply ramp at 4 ps with the calibration on the sample's model | 2.4 to 3.0 |
| core (sorrel_core) | 3 | not read (no waves kept) | 100 ns, 5 ps, on the extracted divider and trim DAC | 1.0 |
| logic, reset | 1 each | | Icarus | |
| flow | 1 | | OpenROAD | |

Against the CI run of commit 112a875 the lock runs have 27 % fewer time points and the ripple runs 44 %
fewer. The trim and cal benches keep their step limits, because a larger one moved their figures by more
than their tolerances (doc/notes/ci_time.rst).

Other targets:

| Target | Does |
|---|---|
| `make sizing` | gm/ID and fT tables of npn13G2, sg13_lv and sg13_hv from ngspice sweeps, into `build/sizing`, and their plots in `doc/img` |
| `make probes` | regenerates `benches/vce_probes.inc`, the collector and emitter of every npn13G2, after a cell changes |
| `make lock-edges` | bisects the input frequency to the lock edges of the LO path's block testbench with the extracted divider and trim DAC, codes 0 and 63: both edges at typical, the upper edge with the slow models at 85 C and the lower edge with the fast models at -40 C |
| `make trim-sweep` | settled phase error at the ring outputs and the quad bases, one run per code at tt and fast, into `doc/records/trim_sweep_*.csv` |
| `make crossed-corners` | each block's testbench at the four crossings and the three locked corners, into `doc/records/crossed_corners.*` |
| `make mismatch-record` | 10 fixed mismatch seeds at each corner: raw phase error, trim span, DAC carry steps and detector skew, then the cal bench on the three worst seeds (`python3 records/mismatch.py --no-loop` leaves the cal runs out and says so), into `doc/records/mismatch.*` |
| `make model` | the phase model compiled by OpenVAF into `build/model/sorrel_phase.osdi` (part of `make all`) |
| `make mismatch-irr-record` | the mismatch bench of the row mismatch_irr on its 10 samples at each corner, into `doc/records/mismatch_irr.*` (about 110 CPU-minutes) |
| `make layout` | the drawn divider and trim DAC from `layout/core.py`, into `build/layout` (part of `make all`) |
| `make logic-bench`, `make reset-test` | the controller's self-checking testbench and reset test in Icarus |

Each sign-off bench runs by hand with `signoff sim`, for example
`signoff sim signoff/sorrel_quad.toml lock --corner slow --at fin=11.65e9 --at code=0`. `python3 -m sorrel.run`
runs the block testbenches of `benches/blocks`, which no configuration lists, at a locked corner, at one of
the crossings of `sorrel.kit.CROSSINGS` or with single corner variables changed (`--set hbt=wcs`), and
refuses a sign-off bench. `python3 -m sorrel.headroom` tabulates the largest Vce of each block from cal
runs, `python3 -m sorrel.plots cal` draws the calibration trace of the datasheet, `python3 -m sorrel.plots model`
the model's phase against code beside the transistors', `python3 -m sorrel.plots ripple` the ripple spectrum, and
`python3 -m sorrel.plots trim PNG CSV ...` phase-against-code curves from the trim sweep.

## Layout of the project

| Folder | Contains |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `sorrel_quad` |
| `rtl/` | the calibration controller in SystemVerilog |
| `benches/` | the sign-off testbenches, the receiver's quad load model, the d_cosim wrapper, block testbenches in `blocks/` and logic testbenches in `logic/` |
| `sorrel/` | the measurement package (figures from waveforms), the model and mismatch benches, the sizing sweeps and the hand runner |
| `model/` | the Verilog-A phase model |
| `flow/` | the controller's OpenROAD configuration, constraints and flow script |
| `layout/` | the gdstk script that draws the divider and trim DAC, and the script that draws its picture |
| `signoff/` | the sign-off configurations (the whole circuit, the drawn core and the mismatch row at fast), the locked limits and the pending list |
| `records/` | the configurations and scripts of the mismatch records |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, design notes, records of runs too long for CI (`doc/records`) and plots |
