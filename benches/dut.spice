.include $ROOT/cells/bias.spice
.include $ROOT/cells/lo_buffer.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/iq_buffer.spice
.include $ROOT/cells/sumdiff_detector.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/sorrel_quad.spice
