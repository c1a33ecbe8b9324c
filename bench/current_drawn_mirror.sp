* aon_vco supply current with the drawn bias mirror; the other blocks come from their schematics
.include ../circuit/delay_cell.spice
.include ../circuit/level_restorer.spice
.include ../circuit/output_buffer.spice
.include current.sp
.include delay_cell_wiring.inc
