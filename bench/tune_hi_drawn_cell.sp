* aon_vco tuning, high range, with the drawn delay cell; the other blocks come from their schematics
.include ../circuit/bias_mirror.spice
.include ../circuit/level_restorer.spice
.include ../circuit/output_buffer.spice
.include tune_hi.sp
