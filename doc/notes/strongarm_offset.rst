StrongARM offset from the latch devices
=======================================

With 2/0.13 um latch NMOS devices the input-referred offset was dominated by the latch and not by the input pair. A 10 mV threshold shift on one latch NMOS moved the trip point by 2.93 mV (sensitivity 0.29), while the same shift on a latch PMOS moved it by 0.24 mV (0.024). With the kit's mismatch constant of 3.9 mV um for sg13_lv_nmos, each latch NMOS then contributed 2.2 mV, more than the input pair's 1.6 mV a device.

The latch NMOS devices are now 4/0.26 um. Their sensitivity stays at 0.29 and their threshold spread falls to 3.8 mV a device. With the 12/0.5 um input pair (1.6 mV a device) and the latch PMOS (2.2 mV um, 4.3 mV a device), the Pelgrom estimate of the input-referred offset is 2.8 mV (one sigma) at tt, which is 1.7 degrees at 500 mVpp and 2.4 degrees at 300 mVpp through the detector. The two-pass calibration cancels it, but the first pass settles at the error that the offset mimics, so the offset takes this much of the trim range.
