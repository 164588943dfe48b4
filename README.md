# sorrel-quad

sorrel-quad is a self-calibrating quadrature LO generator for a 5 GHz WLAN receiver on IHP SG13G2.
It divides a 10.3 to 11.65 GHz differential tone by two in an injection-locked ring of two npn13G2
emitter-coupled pairs, with the tone injected into the ring's tails, and delivers I and Q at 5.15 to
5.825 GHz to the switching quads of a Hartley image-reject receiver. The I-Q phase is trimmed by a
6-bit current DAC that steers current between the two tails while their sum stays constant. At
start-up the controller `sorrel_cal` searches the trim code twice through a sum and difference
detector and a StrongARM comparator, the second time with Q inverted at the detector, and sets the
rounded mean of the two results, so that detector and comparator offsets cancel. The detector and
comparator are then powered down.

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

The figures of `sorrel_quad` below are from `signoff run signoff/sorrel_quad.toml` in the CI run of
commit 112a875 (2026-12-21, 70 minutes on 8 cores), with the divider and the trim DAC taken from the
extraction of their layouts (`layout/core.py`, parallel units merged by `layout/reduce.py`) and the other
blocks from their schematics in `cells/`. The bench is the one that printed the figure, and the worst corner
is given with the other two in parentheses where they differ.

| Row | Limit | Worst (others) | Where | Bench | Status |
|---|---|---|---|---|---|
| cal_tt | ≥ 32 dB | 66.3 dB | tt | cal | met |
| cal_irr | ≥ 32 dB | 61.0 dB (tt 66.3, slow 66.5) | fast | cal | met |
| cal_unbalanced | ≥ 32 dB | 42.0 dB (fast -1 42.2, tt 46.9 and 48.8, slow 55.3 and 62.4) | fast, unbalance +1 | cal | met |
| cal_unbalanced_before | ≤ 32 dB | 31.0 dB (tt 30.6, fast 29.9) | slow, unbalance +1 | cal | met |
| cal_cycles | ≤ 16 cycles | 14 | every corner | cal | met |
| irr_before | reported | 51.1 dB (tt 52.0, slow 54.4) | fast | cal | stretch, reported |
| irr_stretch | ≥ 40 dB | 61.0 dB (tt 66.3, slow 66.5) | fast | cal | met (stretch) |
| irr_stretch_unbalanced | ≥ 40 dB | 42.0 dB (fast -1 42.2, tt 46.9 or more, slow 55.3 or more) | fast, unbalance +1 | cal | met (stretch) |
| power | ≤ 40 mW | 38.7 mW | tt | cal | met |
| powerdown | ≤ 1 uA | 0.032 uA (tt 0.008, slow 0.012) | fast | cal | met |
| vce | ≤ 1.5 V | 1.44 V (tt 1.34, slow 1.30) | fast | cal | met |
| vce_quasi_static | ≤ 1.5 V | 1.28 V (tt 1.05, slow 1.06) | fast | powerup | met |
| lock | ≤ 2 deg | 0.348 deg (tt 0.231, slow 0.195) | fast, code 0, 11.65 GHz | lock | met |
| quadrature | 0 to 180 deg | 83.1 to 96.5 deg | slow | lock | met |
| swing | ≥ 300 mVpp | 410 mVpp (tt 436, slow 470) | fast, code 63, 11.65 GHz | lock | met |
| startup | ≤ 50 ns | 16.8 ns (tt 16.4, slow 10.2) | fast, code 32, 10.3 GHz | lock | met |
| vce_band | ≤ 1.5 V | 1.42 V (tt 1.35, slow 1.31) | fast | lock | met |
| trim_span_low | ≥ 6 deg | 5.16 deg (fast 5.80; tt no figure) | slow | trim | missed, pending |
| trim_span_high | ≥ 6 deg | 5.27 deg (fast 5.67; tt no figure) | slow | trim | missed, pending |
| trim_step | ≤ 0.25 deg | 0.478 deg (slow 0.387; tt no figure) | fast | trim | missed, pending |
| ripple | ≤ -35 dBc | -37.1 dBc (tt -37.3, slow -37.7) | fast, 10.3 GHz | ripple | met |
| model_agree | ≤ 0.5 deg | not measured | | model | not built, pending |
| mismatch_irr | ≥ 32 dB | not measured | | mismatch | not built, pending |
| logic_bench | 0 failures | 0 | RTL | logic | met |
| logic_reset | 0 unknown outputs | 0 | RTL | reset | met |
| flow_setup | ≥ 0 ns | 5.93 ns | slow Liberty corner | flow | met |
| flow_hold | ≥ 0 ns | 0.090 ns | fast Liberty corner | flow | met |
| flow_route | 0 violations | 0 | routed | flow | met |

The verdict of that run was SIGNOFF PASS for sorrel_core and SIGNOFF OPEN for sorrel_quad, whose failures
are all on the pending list. The trim run at tt lost 7 of the 64 operating points of its DC sweep of the
codes and gave no figures; its rows are pending for their misses at slow and fast as well.

With the trim DAC's gate lines drawn beside their bits (doc/notes/trim_dac_drawn_settling.rst) the loop ends
within 0.34 degrees of quadrature in every cal run, with I and Q balanced or 4 degrees apart, and the 40 dB
stretch rows are met at every corner. Stretch rows gate nothing.

| Row of `sorrel_core` | Limit | Worst (others) | Where | Netlist | Status |
|---|---|---|---|---|---|
| core_lock | ≤ 2 deg | 0.060 deg (tt 0.023, slow 0.001) | fast | extracted divider and trim DAC | met |

DRC of both cells has no errors, both merged extractions match their schematics and layouts in LVS, and the
planted layout fault `tests/faults/dac_unit_wrong_tail.patch` is caught (same CI run).

Two records are too long for CI. `doc/records/crossed_corners.md` holds every block testbench at the
three locked corners and the four crossings of the specified ranges (cells of commit c34dfcd): the input
buffer's injection missed its 600 mVpp budget at two crossings (since mended in part, signoff/pending) and
the trim DAC's DC sweep does not converge at one. `doc/records/mismatch.md` is partial (4 of its 10 seeds a
corner, no loop runs, schematic of commit 17a869f, before the detector was rebuilt for matching).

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

CI took 70 minutes on 8 cores on a clean clone of commit 112a875, against the 60 minutes that the
project keeps to (signoff/pending, ci_time; doc/notes/ci_time.rst). Almost all of it is `signoff run`. The
benches, with the CPU time of each run sampled from /proc while that CI ran, eight runs at a time:

| Bench | Runs | Time points a run | Simulated | CPU-minutes a run |
|---|---|---|---|---|
| lock | 18 (3 corners, 2 band edges, codes 0, 32 and 63) | 30,367 to 31,302 | 120 ns, steps of at most 4 ps | 7.9 to 11.7 |
| ripple | 6 (3 corners, 2 band edges) | 47,688 to 47,936 | 143 ns, 3 ps | 12.2 to 16.1 |
| trim | 3 | 64,048 | 128 ns, 2 ps, after a DC sweep of the 64 codes | 17.1 to 19.4 |
| cal | 9 (3 corners, unbalance 0, +1 and -1) | 59,515 to 60,540 | 237 ns, 4 ps, reltol 1e-3, with the controller in Icarus | 15.0 to 23.6 |
| powerup | 6 (3 corners, iref from 0 V and from 1.5 V) | 4,751 to 5,251 | DC sweep of vcc up and down | 0.8 to 1.3 |
| core (sorrel_core) | 3 | 20,028 | 100 ns, 5 ps, on the extracted divider and trim DAC | 1.6 to 2.1 |
| logic, reset | 1 each | | Icarus | |
| flow | 1 | | OpenROAD | |

Other targets:

| Target | Does |
|---|---|
| `make sizing` | gm/ID and fT tables of npn13G2, sg13_lv and sg13_hv from ngspice sweeps, into `build/sizing`, and their plots in `doc/img` |
| `make probes` | regenerates `benches/vce_probes.inc`, the collector and emitter of every npn13G2, after a cell changes |
| `make lock-edges` | bisects the input frequency to both lock edges of the LO path's block testbench at typical, slow and fast, codes 0 and 63 (about 20 minutes on 8 cores) |
| `make trim-sweep` | settled phase error at the ring outputs and the quad bases, one run per code at tt and fast, into `doc/records/trim_sweep_*.csv` |
| `make crossed-corners` | each block's testbench at the four crossings and the three locked corners, into `doc/records/crossed_corners.*` |
| `make mismatch-record` | 10 fixed mismatch seeds at each corner: raw phase error, trim span, DAC carry steps and detector skew, then the cal bench on the three worst seeds (`python3 records/mismatch.py --no-loop` leaves the cal runs out and says so), into `doc/records/mismatch.*` |
| `make layout` | the drawn divider and trim DAC from `layout/core.py`, into `build/layout` (part of `make all`) |
| `make logic-bench`, `make reset-test` | the controller's self-checking testbench and reset test in Icarus |

Each sign-off bench runs by hand with `signoff sim`, for example
`signoff sim signoff/sorrel_quad.toml lock --corner slow --at fin=11.65e9 --at code=0`. `python3 -m sorrel.run`
runs the block testbenches of `benches/blocks`, which no configuration lists, at a locked corner, at one of
the crossings of `sorrel.kit.CROSSINGS` or with single corner variables changed (`--set hbt=wcs`), and
refuses a sign-off bench. `python3 -m sorrel.headroom` tabulates the largest Vce of each block from cal
runs, `python3 -m sorrel.plots cal` draws the calibration trace of the datasheet and
`python3 -m sorrel.plots trim PNG CSV ...` its phase-against-code curves from the trim sweep.

## Layout of the project

| Folder | Contains |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `sorrel_quad` |
| `rtl/` | the calibration controller in SystemVerilog |
| `benches/` | the sign-off testbenches, the receiver's quad load model, the d_cosim wrapper, block testbenches in `blocks/` and logic testbenches in `logic/` |
| `sorrel/` | the measurement package (figures from waveforms), the sizing sweeps and the hand runner |
| `flow/` | the controller's OpenROAD configuration, constraints and flow script |
| `layout/` | the gdstk script that draws the divider and trim DAC, and the script that draws its picture |
| `signoff/` | the sign-off configurations (the whole circuit and the drawn core), the locked limits and the pending list |
| `records/` | the configuration and script of the mismatch record |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, design notes, records of runs too long for CI (`doc/records`) and plots |
