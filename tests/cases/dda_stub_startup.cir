* Startup stub for the startup bench: out sits off in by an error of its level at the operating point, and off that by an error of its event where the bench reads it, in place of the DDA
* The bench's own parameters place the waveform. shift picks the level, and hold_time (1 s outside the
* first run) and arrive (late only in the third) pick the run, whose first reading is 10 us after ibias is in.
* The switches of the bench cannot move an ideal source, so the held levels are set here too.
.param level_op = {shift < 0 ? op_minus : shift > 0 ? op_plus : op_zero}
.param level_ramp = {shift < 0 ? ramp_minus : shift > 0 ? ramp_plus : ramp_zero}
.param level_high = {shift < 0 ? high_minus : shift > 0 ? high_plus : high_zero}
.param level_low = {shift < 0 ? low_minus : shift > 0 ? low_plus : low_zero}
.param level_fast = {shift < 0 ? fast_minus : shift > 0 ? fast_plus : fast_zero}
.param level_late = {shift < 0 ? late_minus : shift > 0 ? late_plus : late_zero}
.param first_error = {hold_time < 1 ? level_ramp : arrive > 0 ? level_late : level_fast}
.param first_reading = {arrive + rise + 10u}
.param settled = {vcm + shift + level_op}
Vout out 0 dc {settled} pwl(0 0 {first_reading - 5u} {settled + first_error} {first_reading + 0.2u} {settled + first_error}
+ {hold_time + 0.5u} {held_high} {hold_time + 2u} {held_high} {hold_time + 5u} {settled + level_high} {hold_time + 12u} {settled + level_high}
+ {hold_time + 12.5u} {held_low} {hold_time + 14u} {held_low} {hold_time + 18u} {settled + level_low})
Rbias ibias 0 100k
