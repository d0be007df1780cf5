Trim sweep: loop gain at every code and divider setting, three sensors
.include cells/himsa.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice
.include bench/trim_settings.spice
.include bench/open_loop_circuit.spice

.control
* Every setting sets the same pins on all three loops, then both injections over a
* coarse wide scan, the series resonance and fp.
let divsel = 0
while divsel < 2
  let code = 0
  while code < 16
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    alter @e.xpins631.et0[gain] = bit0
    alter @e.xpins631.et1[gain] = bit1
    alter @e.xpins631.et2[gain] = bit2
    alter @e.xpins631.et3[gain] = bit3
    alter @e.xpins631.ed[gain] = divsel
    alter @e.xpins721.et0[gain] = bit0
    alter @e.xpins721.et1[gain] = bit1
    alter @e.xpins721.et2[gain] = bit2
    alter @e.xpins721.et3[gain] = bit3
    alter @e.xpins721.ed[gain] = divsel
    alter @e.xpins919.et0[gain] = bit0
    alter @e.xpins919.et1[gain] = bit1
    alter @e.xpins919.et2[gain] = bit2
    alter @e.xpins919.et3[gain] = bit3
    alter @e.xpins919.ed[gain] = divsel
    set tag = d{$&divsel}c{$&code}
    alter @vinj631[acmag] = 1
    alter @iinj631[acmag] = 0
    alter @vinj721[acmag] = 1
    alter @iinj721[acmag] = 0
    alter @vinj919[acmag] = 1
    alter @iinj919[acmag] = 0
    ac dec 50 100k 2g
    wrdata trim_wide_{$tag}_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    ac lin 221 42meg 44.2meg
    wrdata trim_series_{$tag}_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    ac lin 401 44.2meg 45.2meg
    wrdata trim_fine_{$tag}_v.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    alter @vinj631[acmag] = 0
    alter @iinj631[acmag] = 1
    alter @vinj721[acmag] = 0
    alter @iinj721[acmag] = 1
    alter @vinj919[acmag] = 0
    alter @iinj919[acmag] = 1
    ac dec 50 100k 2g
    wrdata trim_wide_{$tag}_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    ac lin 221 42meg 44.2meg
    wrdata trim_series_{$tag}_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    ac lin 401 44.2meg 45.2meg
    wrdata trim_fine_{$tag}_i.txt v(fwd_631) v(ret_631) i(vinj631) v(fwd_721) v(ret_721) i(vinj721) v(fwd_919) v(ret_919) i(vinj919)
    destroy all
    let code = code + 1
  end
  let divsel = divsel + 1
end
echo "settings = 32"
.endc
.end
