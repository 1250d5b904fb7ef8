* dapple-band ac_offset: the ac bench with every biquad gate and middle well held at its input plus an offset
.include $ROOT/benches/holds_offset.spice

* this section runs before the ac bench's own, which the last line includes
.control
alter rh1 = 1e21
alter rh2 = 1e21
alter rh3 = 1e21
alter rh4 = 1e21
alter rh5 = 1e21
alter rh6 = 1e21
alter rh23 = 1e21
alter rh24 = 1e21
alter rh25 = 1e21
alter rh26 = 1e21
alter rh27 = 1e21
alter rh28 = 1e21
.endc

.include $ROOT/benches/ac.sp
