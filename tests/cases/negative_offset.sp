negative_offset: P/PB offsets of known sign through measured vectors
* ------------------------------------------------------------------------------
* negative_offset.sp          offsets of known sign, by index and by compose
* ------------------------------------------------------------------------------

* P rises at 1.000 ns and falls at 1.500 ns. PB falls 1.67 ps before P rises
* and rises 8.05 ps after P falls, each crossing mid-rail at the given time.
vp  p  0 pwl(0 0 0.98n 0 1.02n 1.8 1.48n 1.8 1.52n 0)
vpb pb 0 pwl(0 1.8 0.97833n 1.8 1.01833n 0 1.48805n 0 1.52805n 1.8)
rp  p  0 1k
rpb pb 0 1k

.control
set num_threads=1
tran 1p 2n

meas tran t_p_rise  when v(p)=0.9  rise=1
meas tran t_p_fall  when v(p)=0.9  fall=1
meas tran t_pb_fall when v(pb)=0.9 fall=1
meas tran t_pb_rise when v(pb)=0.9 rise=1

let offset0 = t_pb_fall - t_p_rise
let offset1 = t_pb_rise - t_p_fall

* as the benches build it
let offsets = vector(2)
let offsets[0] = offset0
let offsets[1] = offset1
let count = length(offsets)
let first_ps = offsets[0]*1e12
let second_ps = offsets[1]*1e12
let skew_ps = vecmax(abs(offsets))*1e12
echo "indexed_count = $&count"
echo "indexed_first_ps = $&first_ps"
echo "indexed_second_ps = $&second_ps"
echo "indexed_skew_ps = $&skew_ps"

* the fold that the benches avoid
compose folded values $&offset1 $&offset0
let folded_count = length(folded)
let folded_first_ps = folded*1e12
echo "folded_count = $&folded_count"
echo "folded_first_ps = $&folded_first_ps"
quit 0
.endc

.end
