caplux pair: both branches of the sampling pair take the same column level; vr less vs

vsupply vdd 0 {vdd}
xpair vdd 0 col shs shs_n shr shr_n bias_sample vs vr sampling_pair

* bias cell beside the block, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* the column at the reset level of a pixel at tt, through a follower's output resistance
vlevel level 0 1.9
rsource level col 10k

* SHS from 2 to 7 us, SHR from 8 to 13 us, each from a level shifter's two outputs
vshs shs_drive 0 pwl 0 0 2u 0 2.005u {vdd} 7u {vdd} 7.005u 0
vshs_n shs_n_drive 0 pwl 0 {vdd} 2u {vdd} 2.005u 0 7u 0 7.005u {vdd}
vshr shr_drive 0 pwl 0 0 8u 0 8.005u {vdd} 13u {vdd} 13.005u 0
vshr_n shr_n_drive 0 pwl 0 {vdd} 8u {vdd} 8.005u 0 13u 0 13.005u {vdd}
rshs shs_drive shs 1k
rshs_n shs_n_drive shs_n 1k
rshr shr_drive shr 1k
rshr_n shr_n_drive shr_n 1k

.control
save v(vs) v(vr)
tran 1n 20u 0 20n
meas tran m_vs find v(vs) at=19u
meas tran m_vr find v(vr) at=19u
let offset_mv = (m_vr - m_vs) * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
