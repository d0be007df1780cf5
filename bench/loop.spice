Loop gain at IN1 by double injection, three sensors, chosen trim
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice

.include bench/open_loop_circuit.spice

.control
* Voltage injection, then current injection, over the wide scan and around fp, then
* around fp again with the supply moved by 50 mV either way for the pushing figure.
let vnominal = @vsup721[dc]
let shifts = vector(3)
let shifts[1] = 0.05
let shifts[2] = -0.05
let k = 0
while k < 3
  let vset = vnominal + shifts[k]
  set tag = "$&k"
  alter @vsup631[dc] = vset
  alter @vsup721[dc] = vset
  alter @vsup919[dc] = vset
  op
  print i(vsup631) i(vsup721) i(vsup919) > loop_op_{$tag}.txt
  if k = 0
    let sns_dc_631 = v(sns_631)
    let sns_dc_721 = v(sns_721)
    let sns_dc_919 = v(sns_919)
    echo "sns_dc_v_631 = $&sns_dc_631"
    echo "sns_dc_v_721 = $&sns_dc_721"
    echo "sns_dc_v_919 = $&sns_dc_919"
  end

  alter @vinj631[acmag] = 1
  alter @vinj721[acmag] = 1
  alter @vinj919[acmag] = 1
  alter @iinj631[acmag] = 0
  alter @iinj721[acmag] = 0
  alter @iinj919[acmag] = 0
  if k = 0
    ac dec 200 100k 2g
    wrdata loop_wide_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    ac lin 1001 42meg 44.2meg
    wrdata loop_series_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
  end
  ac lin 1001 44.2meg 45.2meg
  wrdata loop_fine_{$tag}_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)

  alter @vinj631[acmag] = 0
  alter @vinj721[acmag] = 0
  alter @vinj919[acmag] = 0
  alter @iinj631[acmag] = 1
  alter @iinj721[acmag] = 1
  alter @iinj919[acmag] = 1
  if k = 0
    ac dec 200 100k 2g
    wrdata loop_wide_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    ac lin 1001 42meg 44.2meg
    wrdata loop_series_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
  end
  ac lin 1001 44.2meg 45.2meg
  wrdata loop_fine_{$tag}_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
  destroy all
  let k = k + 1
end
echo "supply_step_v = 0.05"
.endc
.end
