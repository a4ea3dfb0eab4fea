* Clema load: full scale and OUT to DUMMY match
Xload out dummy 0 clema_load

* FULL SCALE
* All 31 units steer into OUT and none into DUMMY, which is the full-scale code
Iout 0 out 310u
Idummy 0 dummy 0

.control
set num_threads=1
op
let full_scale_v = v(out)
let load_ohm = v(out) / 310u
echo full_scale_v = $&full_scale_v
echo load_ohm = $&load_ohm
set load_ohm = $&load_ohm

* DUMMY fed the same for its resistance
alter idummy dc = 310u
op
let dummy_ohm = v(dummy) / 310u
let mismatch_percent = 200 * ($load_ohm - dummy_ohm) / ($load_ohm + dummy_ohm)
echo dummy_ohm = $&dummy_ohm
echo mismatch_percent = $&mismatch_percent
.endc
.end
