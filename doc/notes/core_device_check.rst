Device check for the drawn core
===============================

Before the divider and the trim DAC were drawn, each kind of device that they use was drawn alone,
with a substrate or well tap and a label on the metal of every terminal, and judged by the DRC and LVS
checks of ``signoff run --only drc,lvs`` in a scratch configuration of kind analog. The PCell variants
were written by KLayout (``klayout -zz``) from the kit's SG13_dev library, one after the other in a
single process, and the fixed npn13G2 was read from the kit's sg13g2_pr.gds. signoff ran KLayout's DRC
deck with its own thread setting, which a configuration does not change.

Results
-------

======================  ==============================================  ==========================  =====
Device                  Source and size                                 DRC                         LVS
======================  ==============================================  ==========================  =====
npn13G2, Nx=1           fixed cell of sg13g2_pr.gds                     pass                        pass
npn13G2, Nx=1           PCell                                           pass                        pass
npn13G2, Nx=4           PCell                                           pass                        pass
npn13G2, Nx=8           PCell                                           pass                        pass
npn13G2, Nx=4 and 8     four or eight fixed cells side by side          pass                        pass
rppd                    PCell, w=16u l=4.859u (the schematic's length)  fail, off the 5 nm grid     pass
rppd                    PCell, w=16u l=4.86u                            pass                        pass
cap_cmim                PCell, w=l=12.9u                                pass                        pass
sg13_hv_pmos            PCell, w=2u l=0.45u, in NWell and ThickGateOx   pass                        pass
sg13_hv_nmos            PCell, w=4u l=0.45u                             pass                        pass
sg13_lv_nmos            PCell, w=0.5u l=0.13u                           pass                        pass
sg13_lv_pmos            PCell, w=1u l=0.13u, in NWell                   pass                        pass
======================  ==============================================  ==========================  =====

Every MOS passed only once its gate was contacted on a poly head above the channel and its body was
tied through a tap drawn from Activ, contacts and Metal1. The first attempt failed for three reasons
that lie outside the devices. A port label on GatPoly is not taken as a port, because signoff wants
every port on metal. The ntap1 PCell draws nBuLay, which failed NBL.a, and inside ThickGateOx it
failed NW.e1 and TGO.a. A lone source or drain strip of the 0.5 um nmos is below the Metal1 area of
M1.d.

The npn13G2 PCell of the KLayout library passed as well as the fixed cell, for every emitter count
that the core uses. The known refusal of npn GDS concerns the generator of Magic, which was not tried.
The core uses the PCell for the Nx=4 ring and tail transistors, so that each stays one multi-emitter
device as in the schematic, and the fixed cell for the Nx=1 mirror diodes and dummies.

Hazards found
-------------

The DRC deck recognises an npn13G2 by its TEXT (63/0) labels, the device name and the emitter pin
``E``. A copy of the cell that keeps the polygons and drops the labels fails nSDB.e and CntB.h1 at
every base and collector contact. The layout script copies the labels of every device cell.

The rppd lengths of the schematics are not multiples of the 5 nm drawing grid, and the PCell draws the
resistor body, its heads and their contacts at the exact length, off the grid. The core draws each
length rounded to the grid, which LVS accepts because sizes are compared within 1%.

============  ====================  ===========  =======
Resistor      Schematic length      Drawn        Change
============  ====================  ===========  =======
loads         4.859 um              4.86 um      +0.02%
delay lines   11.731 um             11.73 um     -0.01%
xrsa, xrsb    0.654 um              0.655 um     +0.15%
xrea, xreb    0.962 um              0.96 um      -0.21%
xrec, xrd*    2.192 um              2.19 um      -0.09%
xria, xrib    2.038 um              2.04 um      +0.10%
xrn0 to xrn2  7.42 um               7.42 um      0
============  ====================  ===========  =======

The extracted netlists carry the drawn lengths. Magic's rppd without EXTBlock does not arise here,
because the GDS comes from the PCells, which draw EXTBlock (111/0).
