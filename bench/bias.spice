Bias start-up from a 1 us supply ramp, loaded by the mirror gates it feeds
.include cells/himsa.spice
.options method=gear

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
vidd vdd vdd_bias 0
xbias vdd_bias 0 pb nb vcm bias

* MIRROR GATES ON PB AND NB
* The widths stand for all gain-stage and buffer mirrors, with their drains at mid-supply.
vmid mid 0 pwl(0 0 1u {vdd/2})
vload_p drain_p mid 0
xload_p drain_p pb vdd vdd sg13_lv_pmos w=1200u l=0.5u ng=240 as=229.5p ad=228p ps=1302u pd=1291u
vload_n mid drain_n 0
xload_n drain_n nb 0 0 sg13_lv_nmos w=86.4u l=2u ng=8 as=16.0p ad=13.1p ps=104u pd=90.5u

* VCM RETURNS
* R_IN into the stage input, R_HP into its local bypass
rin vcm in1 200k
cin1 in1 0 1p
rhp vcm hp 2.7k
chp hp 0 2p

* REFERENCE CURRENT READOUT
* The drain sits near NB, so the copy carries what the reference diode carries.
vnear near 0 pwl(0 0 1u {vdd/3})
vread near drain_r 0
xread drain_r nb 0 0 sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* START-UP DEVICE REPLICA
* A copy of xbias.xmn9 sees the same gate and drain voltages, so its current is the start-up current.
bkick kick_copy 0 v=v(xbias.kick)
bpref pref_copy 0 v=v(xbias.pref)
vkick pref_copy drain_k 0
xkick drain_k kick_copy 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.save i(vread) i(vkick) i(vidd) i(vload_p) i(vload_n) v(pb) v(nb) v(vcm) v(vdd)

.control
tran 2n 8u 0 5n

let ref = i(vread)
let last = length(ref) - 1
let final = ref[last]
meas tran early find i(vread) at=7u
let ok = 1
if final lt 5e-6
  echo "t_start_us: no reference current at the end of the run"
  let ok = 0
end
if abs(early / final - 1) gt 0.01
  echo "t_start_us: the reference current has not settled by the end of the run"
  let ok = 0
end

* Last sample outside the 10% band, then the band edge between it and the next one
if ok = 1
  let index = vector(length(ref))
  let outside = abs(ref - final) gt 0.1 * final
  let lastout = vecmax(outside * index)
  let before = ref[lastout]
  let after = ref[lastout + 1]
  let edge = 1.1 * final
  if before lt final
    let edge = 0.9 * final
  end
  let fraction = (edge - before) / (after - before)
  let t_start = time[lastout] + fraction * (time[lastout + 1] - time[lastout])
  let t_start_us = t_start * 1e6
  echo "t_start_us = $&t_start_us"
end

* Start-up current and operating point at the end
if final ge 5e-6
  let release_pct = 100 * i(vkick)[last] / final
  echo "release_pct = $&release_pct"
  let i_ref_ua = final * 1e6
  * Per-um currents of the loads, at a drain voltage of VDD/2
  let i_pb_ua_per_um = i(vload_p)[last] / 1200 * 1e6
  let i_nb_ua_per_um = i(vload_n)[last] / 86.4 * 1e6
  let idd_ua = i(vidd)[last] * 1e6
  let v_pb = v(pb)[last]
  let v_nb = v(nb)[last]
  let v_vcm = v(vcm)[last]
  let v_vdd = v(vdd)[last]
  echo "i_ref_ua = $&i_ref_ua"
  echo "i_pb_ua_per_um = $&i_pb_ua_per_um"
  echo "i_nb_ua_per_um = $&i_nb_ua_per_um"
  echo "idd_ua = $&idd_ua"
  echo "v_pb = $&v_pb"
  echo "v_nb = $&v_nb"
  echo "v_vcm = $&v_vcm"
  echo "v_vdd = $&v_vdd"
end
.endc
.end
