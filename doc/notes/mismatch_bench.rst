Mismatch bench
==============

The command bench ``mismatch`` (``python3 -m sorrel.mismatch``, deck ``benches/mismatch/session.sp``) gives
the figure ``mismatch.irr_db`` of the row mismatch_irr: the image rejection on transistors at the code that
the controller's calibration, run on the sample's own phase model, reaches. signoff runs the command once for
each corner and sample, with the sample's mismatch in ``$SIGNOFF_HEADER``. The kit draws mismatch per
instance in the order of the netlist, so a second deck would draw a different circuit. Everything that the
bench judges is therefore simulated in one ngspice session.

Session
-------

The top cell is ``cells/sorrel_quad.spice`` with the trim DAC's two outputs brought out to the bench, which
puts a 0 V source in each tail line (``sorrel.mismatch.sensed_top``). The instance order is that of the
cell. The detector and the comparator are held off, as in the model bench. The session runs these steps:

============================  =======================================================================
Step                          What is simulated
============================  =======================================================================
DAC walk                      DC sweep of the whole circuit with the supplies held up and the receiver's
                              supply at 0 V, walking the code from 0 through 1, 2, 4 ... 32 on tanh steps
                              of the swept voltage, as in the model bench. If that sweep stops, a second
                              one walks down from code 32 with each bit switching between two points of
                              the sweep. Each walk is its own deck of the session's circuit, which draws
                              the same mismatch. The bit currents are read from the two tail lines.
Power-up and fit codes        transient at 11 GHz from the 40 ns supply ramp, lock at code 4, then codes
                              16, 60 and 48, set 5, 6.5 and 5 ns before their windows. Each window is
                              2.5 ns, and ends 59.5, 67, 76 and 83.5 ns.
Calibration                   the transient pauses at 83.5 ns, ngspice runs
                              ``python3 -m sorrel.mismatch reach``, which fits this sample's model to the
                              walk and the four windows and runs ``sorrel.model.calibrate`` on it. The
                              code reached comes back as a small raw file that ngspice loads, and its
                              bits are altered into the sources ``vreach0`` to ``vreach5``.
Code reached                  the transient resumes. The code changes at 84 ns, and the last window is
                              90.5 to 93 ns.
============================  =======================================================================

Every code edge is a tanh of time, 80 ps from 10 to 90 %, and the supply ramps are those of
``benches/fixture.spice``. There is no second power-up and no second lock. The transient step is at most
4 ps, as in the model and cal benches.

The figures are computed again from the session's files after ngspice has ended. The run fails if the walk
is short, if the transient ends before 93 ns, if the code that the paused session set differs from the code
that the fit gives, or if the code at the DAC's pins in the last window is another code. Any ngspice error,
any figure that is not a number, and a failed calibration step also fail the run.

Figures
-------

Each sample prints the figures below, among others (fit coefficients, bit currents, settling of each window).

=============================  ==========================================================================
Figure                         Meaning
=============================  ==========================================================================
irr_db                         image rejection from the LO fundamentals at the quad bases in the last
                               window (``figures.quadrature``, as in the cal bench's LO figure)
code_reached                   rounded mean of the two searches (cal_first, cal_second)
raw_error_deg                  phase error at code 32, from the sample's model
span_low_deg, span_high_deg    phase error at code 32 less that at code 0, and at 63 less that at 32,
                               from the sample's model
range_margin_deg               how far the trim range reaches past quadrature at its nearer end, the
                               lesser of minus the error at code 0 and the error at code 63, from the
                               sample's model (row mismatch_range_fast of signoff/sorrel_mismatch.toml)
carry_15_16_lsb and others     change of the steered fraction at the carries 15 to 16, 31 to 32 and 47
                               to 48, in mean steps, from the bit currents
carry_15_16_deg and others     phase step of the sample's model at the same carries
detector_skew_deg              taken as 0 (detector_simulated = 0)
detector_offset_deg            taken as 0
model_error_reached_deg        phase error at the code reached, from the sample's model
transistor_error_reached_deg   phase error at the code reached, from the transistors in the last window
q_over_i_reached_db            Q over I amplitude at the quad bases in the last window
time_points, cpu_min           size and CPU time of the session
=============================  ==========================================================================

Not simulated
-------------

The detector's skew and offset and the comparator's offset are not simulated. The calibration takes all three
as 0 deg, and every run prints that they were not simulated. The detector testbench
``benches/blocks/sumdiff_detector_phase.sp`` draws its own instances and would not give the detector of the
same sample. Measuring the detector in the session needs settled readings at both settings of q_inv and at two
codes, which is several thousand time points more than the budget leaves. The 1 deg budget of offset referred
to phase and the 0.3 deg budget of skew are therefore not exercised by this bench. Nor is the image rejection
through the quads: the session has no RF tones, so irr_db is the LO figure alone. The supply and temperature
are those of the corner.

Runs
----

The transistor figures are from the extracted divider and trim DAC (``build/reduced``) and the other blocks
from their schematics, on the working tree of commit ec02153. The model figures are those of each sample's
own fit in the same session.

The tt columns are from ``signoff sim signoff/sorrel_quad.toml mismatch --corner tt --samples 2 --seed 1
--out build/mismatch_try``, and the slow and fast columns from the same command with ``--corner slow --out
build/mismatch_slow`` and ``--corner fast --out build/mismatch_fast``.

==============================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                          tt 10001     tt 10002     slow 10001   slow 10002   fast 10001   fast 10002
==============================  ===========  ===========  ===========  ===========  ===========  ===========
irr_db                          35.23        37.12        37.43        37.99        33.45        36.65
code_reached                    23           48           19           50           25           48
raw_error_deg (model)           0.835        -1.562       0.757        -1.314       0.721        -1.806
span_low_deg (model)            6.39         5.89         5.36         4.77         6.30         5.80
span_high_deg (model)           6.05         5.81         5.06         4.71         5.97         5.73
carry_15_16_lsb                 0.993        0.928        0.992        0.922        0.994        0.932
carry_31_32_lsb                 1.003        0.962        0.996        0.959        1.008        0.964
carry_47_48_lsb                 0.993        0.928        0.992        0.922        0.994        0.932
detector_skew_deg               0            0            0            0            0            0
detector_offset_deg             0            0            0            0            0            0
model_error_reached_deg         -0.031       -0.053       -0.090       -0.113       -0.025       -0.168
transistor_error_reached_deg    0.412        0.002        0.448        -0.071       0.371        -0.049
q_over_i_reached_db             -0.294       0.242        -0.223       0.219        -0.365       0.255
fit_rms_deg                     0.148        0.058        0.138        0.005        0.195        0.119
time_points                     23,872       24,051       24,173       24,273       23,633       23,762
cpu_min                         7.6          7.8          8.7          8.8          6.2          6.3
==============================  ===========  ===========  ===========  ===========  ===========  ===========

All six samples meet the 32 dB limit, the lowest being fast sample 10001 with 33.45 dB. In every sample the
amplitude imbalance of 0.22 to 0.37 dB, which the trim does not correct, costs more image rejection than the
phase error does. The CPU minutes were measured on a shared machine with six or more simulations running. The
carries at 15 to 16 and 47 to 48 are the same figure of the bit currents (bit 4 against bits 0 to 3), and
differ only in their phase steps (carry_15_16_deg, carry_47_48_deg).

The sample's model is a poorer fit than the model bench's at tt without mismatch. Its residual at the four
fit codes is up to 0.20 deg rms against 0.017, and it puts the phase at the code reached within 0.17 deg of
zero where the transistors read up to 0.45 deg (slow sample 10001, code 19). At tt sample 10001 a fit with an
added term in x squared passes through the four points and predicts 0.22 deg at code 23, where the model
gives -0.03 deg and the transistors 0.41 deg, so a mismatched ring bends the curve in a way that the offset,
linear and cubic terms cannot follow. The code reached then lies about two codes from the transistors' best
code. At that sample this costs 0.19 dB, against 35.42 dB from the amplitude imbalance alone.

Schedule and time step
----------------------

A session costs 23,600 to 24,300 time points, against a budget of about 20,000 and at most 25,000. The 40 ns
supply ramp that ``doc/notes/startup_ramp.rst`` requires and the lock after it take about 15,000 of them
before the first window ends, so the budget of 20,000 cannot be met with four fit windows and a settled window
at the code reached. The step limit of the transient sets the count, because the solver runs at the limit
nearly throughout.

The fit codes come after code 4 in the order 16, 60, 48, so that the step to the code reached, which lies near
mid-scale, is short. The long step to code 60 gets 6.5 ns to settle and the others 5 ns. The largest change of
the phase between the two halves of a window was 0.09 deg in the fit windows and 0.077 deg in the window at
the code reached (slow sample 10001, a step from code 48 to code 19).

Two earlier schedules were run with the same command and seeds, both with 3 ns windows and 8.5 ns a code, the
last window ending at 95.5 ns. In the first, with the order 16, 48, 60, tt sample 10001 stepped from code 60
to code 23, its phase was still falling by 0.04 deg/ns 6 ns after the step, and it read 35.20 dB. In the
second, with the present order, the slow samples took 24,837 and 24,938 time points, 62 short of the limit,
and the window at code 60 still moved by 0.21 and 0.24 deg between its halves at slow. Its image rejection was
within 0.08 dB of the present schedule's at every sample of the three corners (35.24, 37.12, 37.48, 37.99,
33.45 and 36.73 dB), and fast sample 10002 reached code 49 instead of 48.

A step limit of 5 ps was tried on tt sample 10001 in the second schedule, with only the step changed. It cut
the session from 24,530 to 20,840 time points, but moved the fit points by 0.03 to 0.09 deg and the phase at
the code reached by 0.18 deg, and the calibration reached code 22 instead of 23. The bench keeps 4 ps.

Stopped sessions
----------------

Every stop in the record runs of commits d420243 and 55fbeee was the DAC walk, although ngspice's first error
line names the transient's operating point: the sweep stopped with a time step too small, each time naming an
npn13G2 of the quads' load model (xquad_i.xq1), either at its first point or where a bit switched. On the trim
DAC that steers 49 % of each tail, three of the first five fast samples stopped so. The walk alone was run on
those five samples and on the first five at tt:

==========================================================  ===================  ===================
Walk                                                        fast, walked         tt, walked
==========================================================  ===================  ===================
0 to 32 on tanh steps, rshunt and gmin factor 3             2 and 4
0 to 32 on tanh steps, rshunt only                          1, 2 and 4
32 down to 0 on tanh steps, rshunt only                     1, 3 and 4
32 down to 0, each bit switching between two points         1, 2, 4 and 5
the same, quads without self-heating                        all five             8 and 9 of ten
the same, receiver's supply at 0 V                          all five             none
0 to 32 on tanh steps, gmin factor 3, quads without         1, 2 and 4 [1]       all five
self-heating, receiver's supply at 0 V
==========================================================  ===================  ===================

[1] samples 3 and 5 had not finished their walk when the run was stopped.

Smaller sweep steps, a higher DC iteration limit and more gmin and source steps did not help. Each form of
the walk therefore stops on samples where the other runs, and the bench runs the walk up on tanh steps first
and the walk down with stepped bits only where the first stops. In the mismatch bench alone, session and walks
alike, the quads' load model has self-heating off (``sorrel.mismatch.quad_without_self_heating``): without it
fast sample 3 stopped in both walks, and in every bench it stopped the power-up bench's vcc sweep at tt. The
receiver's supply is at 0 V during the walks, so that its quads draw no current there. The stepped walk reads the same currents at the codes as the tanh
walk, to the printed digits (fast sample 1). Each sample prints walk_down, 1 where the second walk was used.
