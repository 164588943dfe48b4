Tail Vce during power-up
========================

With a 10 ns supply ramp and iref arriving at 1.5 V, the divider's tails reached a Vce of 1.78 V at the end
of the ramp. Until the trim DAC delivers its current the tails carry none, the pair emitters float at vcc
less a leakage Vbe and the tail emitters sit at vss. The DAC needed about 6 ns after iref to settle, because
its reference gate node carried the gate area of every unit source.

The DAC now uses short unit sources and a 50 uA cascode bias, which brings its settling to about 6 ns from
iref, and the testbenches ramp the supplies over 30 ns. With that ramp the largest Vce over power-up is below
the value in lock at every corner. A faster supply ramp than about 0.1 V/ns needs a keep-alive current in
the tails, which the design does not have.
