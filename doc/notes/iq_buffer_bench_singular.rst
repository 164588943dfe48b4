iq_buffer bench operating point at zero supply
==============================================

At the fast corner the initial operating point of iq_buffer_swing.sp, taken with vcc at 0 V,
reported a singular matrix at the rf_bias node of quad_load. ngspice then stepped its way to a
solution, and the r3_cmc resistors of quad_load printed voltage warnings along the way.
quad_load alone shows the same singular matrix at the fast corner with its supply at 0 V, and
only there, so the cause lies in the unbiased resistor network rather than in iq_buffer.

The transient benches now start with uic, so the supply ramp itself builds the operating
point. The singular matrix and the warnings are gone at every corner.

iq_buffer_input.sp needs an operating point for its ac analysis. At the fast corner the
operating point search printed the same r3_cmc warnings for the resistors of the bias input.
The deck sets gmin to 1e-15, which removes them and leaves every result unchanged.
