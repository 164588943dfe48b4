`include "disciplines.vams"
`include "constants.vams"

module sorrel_phase(code0, code1, code2, code3, code4, code5, vcc, vss, phase_error, amp_imbalance);
  input code0, code1, code2, code3, code4, code5, vcc;
  inout vss;
  output phase_error, amp_imbalance;
  electrical code0, code1, code2, code3, code4, code5, vcc, vss, phase_error, amp_imbalance;

  // level shifters of the trim DAC
  parameter real v_threshold = 0.6;
  parameter real v_smooth = 0.02 from (0:inf);

  // DAC currents at the divider's tail mirrors: the fixed halves, and each bit's unit group
  parameter real i_fixed_a = 126.9e-6 from [0:inf);
  parameter real i_fixed_b = 126.9e-6 from [0:inf);
  parameter real i_bit0 = 3.85e-6 from [0:inf);
  parameter real i_bit1 = 7.70e-6 from [0:inf);
  parameter real i_bit2 = 15.4e-6 from [0:inf);
  parameter real i_bit3 = 30.8e-6 from [0:inf);
  parameter real i_bit4 = 61.6e-6 from [0:inf);
  parameter real i_bit5 = 123.1e-6 from [0:inf);

  // temperature (C) and vcc at which the coefficients below hold
  parameter real t_fit = 27;
  parameter real v_fit = 2.5;

  // phase error of Q against I at the quad bases (deg), and its change per kelvin and per volt of vcc
  parameter real phase_offset = 0;
  parameter real phase_offset_temp = 0;
  parameter real phase_offset_supply = 0;
  parameter real phase_linear = 5.9;
  parameter real phase_linear_temp = 0;
  parameter real phase_linear_supply = 0;
  parameter real phase_cubic = 54;
  parameter real phase_cubic_temp = 0;
  parameter real phase_cubic_supply = 0;

  // Q over I amplitude at the quad bases (dB), in the same form
  parameter real amp_offset = 0;
  parameter real amp_offset_temp = 0;
  parameter real amp_offset_supply = 0;
  parameter real amp_linear = 0;
  parameter real amp_linear_temp = 0;
  parameter real amp_linear_supply = 0;
  parameter real amp_cubic = 0;
  parameter real amp_cubic_temp = 0;
  parameter real amp_cubic_supply = 0;

  real bit0, bit1, bit2, bit3, bit4, bit5;
  real steered_a, steered_b, current_a, current_b, fraction;
  real delta_t, delta_v;
  real p0, p1, p3, a0, a1, a3;

  analog begin
    // a set bit sends its current to itail_a, the I stage's tail
    bit0 = 0.5 * (1 + tanh((V(code0, vss) - v_threshold) / v_smooth));
    bit1 = 0.5 * (1 + tanh((V(code1, vss) - v_threshold) / v_smooth));
    bit2 = 0.5 * (1 + tanh((V(code2, vss) - v_threshold) / v_smooth));
    bit3 = 0.5 * (1 + tanh((V(code3, vss) - v_threshold) / v_smooth));
    bit4 = 0.5 * (1 + tanh((V(code4, vss) - v_threshold) / v_smooth));
    bit5 = 0.5 * (1 + tanh((V(code5, vss) - v_threshold) / v_smooth));
    steered_a = bit0 * i_bit0 + bit1 * i_bit1 + bit2 * i_bit2 + bit3 * i_bit3 + bit4 * i_bit4 + bit5 * i_bit5;
    steered_b = (1 - bit0) * i_bit0 + (1 - bit1) * i_bit1 + (1 - bit2) * i_bit2
              + (1 - bit3) * i_bit3 + (1 - bit4) * i_bit4 + (1 - bit5) * i_bit5;
    current_a = i_fixed_a + steered_a;
    current_b = i_fixed_b + steered_b;

    // steered fraction of the tails' constant sum
    fraction = (current_a - current_b) / (current_a + current_b);

    delta_t = $temperature - `P_CELSIUS0 - t_fit;
    delta_v = V(vcc, vss) - v_fit;

    // offset at balanced tails, slope at mid-scale, and the cubic steepening towards the ends
    p0 = phase_offset + phase_offset_temp * delta_t + phase_offset_supply * delta_v;
    p1 = phase_linear + phase_linear_temp * delta_t + phase_linear_supply * delta_v;
    p3 = phase_cubic + phase_cubic_temp * delta_t + phase_cubic_supply * delta_v;
    a0 = amp_offset + amp_offset_temp * delta_t + amp_offset_supply * delta_v;
    a1 = amp_linear + amp_linear_temp * delta_t + amp_linear_supply * delta_v;
    a3 = amp_cubic + amp_cubic_temp * delta_t + amp_cubic_supply * delta_v;

    // 1 V a degree and 1 V a dB
    V(phase_error, vss) <+ p0 + p1 * fraction + p3 * pow(fraction, 3);
    V(amp_imbalance, vss) <+ a0 + a1 * fraction + a3 * pow(fraction, 3);
  end
endmodule
