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

Every figure below is from the schematic netlists in `cells/` with estimated wire loads, simulated by
`signoff run signoff/sorrel_quad.toml` in the CI run of commit 2cd3bea
(2026-12-20, 31 minutes on 8 cores). No block is drawn yet, so there are no
figures from an extracted layout. The bench is the one that printed the figure, and the worst corner
is given with the other two in parentheses where they differ.

| Row | Limit | Worst (others) | Where | Bench | Status |
|---|---|---|---|---|---|
| cal_tt | ≥ 32 dB | 74.8 dB | tt | cal | met |
| cal_irr | ≥ 32 dB | 71.9 dB (tt 74.8, fast 77.9) | slow | cal | met |
| cal_unbalanced | ≥ 32 dB | 37.5 dB (tt 41.8, fast 41.9) | slow, unbalance -1 | cal | met |
| cal_unbalanced_before | ≤ 32 dB | 29.8 dB | fast, unbalance +1 | cal | met |
| cal_cycles | ≤ 16 cycles | 14 | every corner | cal | met |
| irr_before | reported | 72.0 dB (tt 73.4, fast 82.5) | slow | cal | stretch, reported |
| irr_stretch | ≥ 40 dB | 71.9 dB | slow | cal | met (stretch) |
| power | ≤ 40 mW | 38.7 mW | tt | cal | met |
| powerdown | ≤ 1 uA | 0.034 uA | fast | cal | met |
| vce | ≤ 1.5 V | 1.43 V (tt 1.38, slow 1.32) | fast | cal | met |
| lock | ≤ 2 deg | 0.015 deg | tt, code 0, 11.65 GHz | lock | met |
| quadrature | 0 to 180 deg | 81.3 to 98.7 deg | slow | lock | met |
| swing | ≥ 300 mVpp | 481 mVpp (tt 539, slow 610) | fast, code 0, 10.3 GHz | lock | met |
| startup | ≤ 50 ns | 9.4 ns | slow, code 0, 10.3 GHz | lock | met |
| vce_band | ≤ 1.5 V | 1.43 V | fast, code 63, 10.3 GHz | lock | met |
| trim_span_low | ≥ 6 deg | 3.99 deg (tt 6.57, slow 7.08) | fast | trim | missed, pending |
| trim_span_high | ≥ 6 deg | 4.04 deg (tt 6.53, slow 7.02) | fast | trim | missed, pending |
| trim_step | ≤ 0.25 deg | 0.322 deg (slow 0.297, fast 0.286) | tt | trim | missed, pending |
| ripple | ≤ -35 dBc | -37.9 dBc (tt -38.2, fast -38.5) | slow, 10.3 GHz | ripple | met |
| model_agree | ≤ 0.5 deg | not measured | | model | not built, pending |
| mismatch_irr | ≥ 32 dB | not measured | | mismatch | not built, pending |
| logic_bench | 0 failures | 0 | RTL | logic | met |
| logic_reset | 0 unknown outputs | 0 | RTL | reset | met |
| flow_setup | ≥ 0 ns | 5.93 ns | slow Liberty corner | flow | met |
| flow_hold | ≥ 0 ns | 0.090 ns | fast Liberty corner | flow | met |
| flow_route | 0 violations | 0 | routed | flow | met |

Rows not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints. The datasheet is `doc/datasheet.rst` and the design review `doc/design_review.rst`.

## Running it

The tools are ngspice 45 with its d_cosim code model, Icarus Verilog 13, the OpenROAD flow scripts
under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with the packages that
`.ci/run` pins, and `signoff`, the sign-off command installed on the machine. signoff judges every
row of `signoff/sorrel_quad.limits.toml` and prints a verdict as its last line. Only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the whole circuit calibrating itself at the typical corner:

    make rtl
    signoff sim signoff/sorrel_quad.toml cal --corner tt

The tests and the whole sign-off, as CI runs them:

    make check

`make check` builds the controller for d_cosim, runs the measurement tests with pytest, and then
`signoff run` on every configuration in `signoff/`. `.ci/run` installs the pinned Python packages,
checks that the tools are present and runs `make check`.

CI took 31 minutes on 8 cores for commit 2cd3bea and 44 minutes for the commit after it, which changed
only documents and gave the same figures, almost all of it in `signoff run`. The time varies with the
machine's load, and the longer run came close to the 45 minutes that CI is allowed. The benches and their
time points:

| Bench | Runs | Time points a run | Simulated |
|---|---|---|---|
| lock | 18 (3 corners, 2 band edges, codes 0, 32 and 63) | 40,151 | 120 ns, steps of at most 3 ps |
| ripple | 6 (3 corners, 2 band edges) | 47,838 | 143 ns, 3 ps |
| trim | 3 | 64,198 | 128 ns, 2 ps, after a DC sweep of the 64 codes |
| cal | 9 (3 corners, unbalance 0, +1 and -1) | 76,462 to 93,280 | 248 ns, 4 ps, with the controller in Icarus |
| logic, reset | 1 each | | Icarus |
| flow | 1 | | OpenROAD, about 6 minutes |

Other targets:

| Target | Does |
|---|---|
| `make sizing` | gm/ID and fT tables of npn13G2, sg13_lv and sg13_hv from ngspice sweeps, into `build/sizing`, and their plots in `doc/img` |
| `make probes` | regenerates `benches/vce_probes.inc`, the collector and emitter of every npn13G2, after a cell changes |
| `make lock-edges` | bisects the input frequency to both lock edges of the LO path's block testbench at typical, slow and fast, codes 0 and 63 (about 20 minutes on 8 cores) |
| `make trim-sweep` | settled phase error at the ring outputs and the quad bases, one run per code at tt and fast, into `doc/records/trim_sweep_*.csv` |
| `make crossed-corners` | each block's testbench at the four crossings and the three locked corners, into `doc/records/crossed_corners.*` |
| `make mismatch-record` | 10 fixed mismatch seeds at each corner: raw phase error, trim span, DAC carry steps and detector skew, then the cal bench on the three worst seeds, into `doc/records/mismatch.*` |
| `make layout` | the drawn divider and trim DAC from `layout/core.py`, into `build/layout` (part of `make all`) |
| `make logic-bench`, `make reset-test` | the controller's self-checking testbench and reset test in Icarus |

Each sign-off bench runs by hand with `signoff sim`, for example
`signoff sim signoff/sorrel_quad.toml lock --corner slow --at fin=11.65e9 --at code=0`. `python3 -m sorrel.run`
runs the block testbenches of `benches/blocks`, which no configuration lists, at a locked corner, at one of
the crossings of `sorrel.kit.CROSSINGS` or with single corner variables changed (`--set hbt=wcs`), and
refuses a sign-off bench. `python3 -m sorrel.headroom` tabulates the largest Vce of each block from cal
runs, and `python3 -m sorrel.plots cal` draws the calibration trace of the datasheet.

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
