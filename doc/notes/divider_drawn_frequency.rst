Divider frequency with the drawn wiring
=======================================

The schematic divider carried estimated wire loads of 3 to 5 fF on its collectors, delay-line ends and
tail bases, and its delay lines (rppd, 7.8 um wide) set the free-running frequency to 5.49 GHz at
typical. The extraction of the drawn divider gives about 10 fF from each collector to vss, plus the
coupling of the equal-length routes to their neighbours, so with the same lines the ring ran free at
4.92 GHz on the extracted netlist, 16 % below the schematic without the estimates (5.86 GHz), and at
tt the trim span at the quad bases fell from 6.6 to 3.6 deg on each side (trim bench at 11 GHz).

The delay lines were narrowed to 6.2 um at the same 1200 ohm (segments 9.325 um long), which cuts their
own capacitance by a third and shortens the routes that reach them. On the extracted netlist the ring
then ran free at 5.60 GHz at tt. The lines were later narrowed to 4.7 um, so that the ring locks to 11.65 GHz with the slow
models at 85 C (design note Divider lock with the slow models hot).

=================================  ===========  ==========  ==========  ==========
Divider netlist                    Line width   Free run    Span low    Span high
=================================  ===========  ==========  ==========  ==========
schematic, no wire loads           7.8 um       5.86 GHz
extracted                          7.8 um       4.92 GHz    3.64 deg    3.64 deg
extracted                          6.2 um       5.60 GHz    5.46 deg    5.31 deg
=================================  ===========  ==========  ==========  ==========

Free-running frequencies are from ``benches/blocks/divider_freerun.sp`` at tt with the deck's divider
and trim DAC read from ``build/reduced`` in place of the schematics. Spans are from
``signoff sim signoff/sorrel_quad.toml trim --corner tt`` on the extracted core.

The span at tt stays under the schematic's 6.6 deg, and the steps at the ends of the code range grew
from 0.33 to 0.53 deg while the middle steps stayed near 0.16 deg. The ring's own phase moves by only
0.04 deg between codes 0 and 1, against 0.51 deg at the quad bases, so the steep ends come from the
I and Q buffers' conversion of amplitude into phase and not from the ring. The trim rows stay open
in signoff/pending with these figures.
