* Startup stub for the startup bench with a last corner of its waveform where each transient stops (45 us, 10.2 us and 40.2 us), in place of the DDA
* Otherwise as the plain startup stub. A corner is a breakpoint, and the last time step of
* ngspice then ends a rounding error short of the stop.
.param level_op = {shift < 0 ? op_minus : shift > 0 ? op_plus : op_zero}
.param level_ramp = {shift < 0 ? ramp_minus : shift > 0 ? ramp_plus : ramp_zero}
.param level_high = {shift < 0 ? high_minus : shift > 0 ? high_plus : high_zero}
.param level_low = {shift < 0 ? low_minus : shift > 0 ? low_plus : low_zero}
.param level_fast = {shift < 0 ? fast_minus : shift > 0 ? fast_plus : fast_zero}
.param level_late = {shift < 0 ? late_minus : shift > 0 ? late_plus : late_zero}
.param first_error = {hold_time < 1 ? level_ramp : arrive > 0 ? level_late : level_fast}
.param first_reading = {arrive + rise + 10u}
.param settled = {vcm + shift + level_op}
Vout out 0 dc {settled} pwl(0 0 {first_reading - 5u} {settled + first_error} {first_reading + 0.1u} {settled + first_error}
+ {hold_time + 0.5u} {held_high} {hold_time + 2u} {held_high} {hold_time + 5u} {settled + level_high} {hold_time + 12u} {settled + level_high}
+ {hold_time + 12.5u} {held_low} {hold_time + 14u} {held_low} {hold_time + 18u} {settled + level_low} {hold_time + 25u} {settled + level_low})
Rbias ibias 0 100k
