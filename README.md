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
`signoff run signoff/sorrel_quad.toml` in CI (RUN_NAME). No block is drawn yet, so there are no
figures from an extracted layout. The bench is the one that printed the figure, and the worst corner
is given with the other two in parentheses where they differ.

| Figure | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
ROWS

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

Other targets:

| Target | Does |
|---|---|
| `make sizing` | gm/ID and fT tables of npn13G2, sg13_lv and sg13_hv from ngspice sweeps, into `build/sizing`, and their plots in `doc/img` |
| `make probes` | regenerates `benches/vce_probes.inc`, the collector and emitter of every npn13G2, after a cell changes |
| `make lock-edges` | bisects the input frequency to both lock edges of the LO path's block testbench at typical, slow and fast, codes 0 and 63 (about 30 minutes on 8 cores) |
| `make logic-bench`, `make reset-test` | the controller's self-checking testbench and reset test in Icarus |

Each bench can also be run by hand, outside sign-off, with
`python3 -m sorrel.run benches/lock.sp --corner slow --param fin=11.65e9`, and its figures printed with
`SIGNOFF_FIN=11.65e9 python3 -m sorrel.post lock --dir build/run/lock_slow`. `python3 -m sorrel.headroom`
tabulates the largest Vce of each block from cal runs, and `python3 -m sorrel.plots cal` draws the
calibration trace of the datasheet.

## Layout of the project

| Folder | Contains |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `sorrel_quad` |
| `rtl/` | the calibration controller in SystemVerilog |
| `benches/` | the sign-off testbenches, the receiver's quad load model, the d_cosim wrapper, block testbenches in `blocks/` and logic testbenches in `logic/` |
| `sorrel/` | the measurement package (figures from waveforms), the sizing sweeps and the hand runner |
| `flow/` | the controller's OpenROAD configuration, constraints and flow script |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, design notes and plots |
