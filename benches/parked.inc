.include $ROOT/spice/codra_core.spice
.param code = 0
.param iload = 0
.param fall = 0
.csparam sweeps = {sweeps}

xdut en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ on aen ckg below above at_floor at_ceiling fb fbin vref ibias vout vin 0 codra_core

* SUPPLY AND INPUTS
vvin vin_source 0 dc {vdd} ac 0
rvin vin_source vin 0.1
vvref vref_source 0 {vref}
rvref vref_source vref 500
iibias 0 ibias {ibias}
ribias ibias 0 10meg
vck ckg 0 0
von on 0 {vdd}
vaen aen 0 {vdd}

* LOOP BREAK
* The amplifier input is a gate, so a series voltage source alone gives the loop gain.
vinject fbin fb dc 0 ac 0

* CODE FROM THE SEARCH
.include $ROOT/benches/code.inc

* COMPARATOR STATE
* Parked, VOUT is inside the window and both decisions are low, which also keeps the amplifier's
* slew boost idle. With the clock stopped the SR latches are bistable, and with mismatch a
* .nodeset did not hold them, so the bench holds both decisions low.
vbelow below 0 0
vabove above 0 0

* OPERATING POINT
* Started from zero, the operating points of some mismatch samples failed gmin and source stepping
* and fell back to ngspice's transient operating point, which took minutes each. Four slow_cold
* samples still failed with the starting guess alone, and 1 TOhm on every node (1 pA at 1 V) lets
* them converge.
.nodeset v(vout)=1 v(xdut.vlo)=0.35
.option rshunt=1e12
* Every operating point of the search needed gmin stepping, so the first Newton pass is skipped.
* Two typical samples gave the same figures with and without it, in 145 s of CPU against 175 s.
.option noopiter

* VCO LOAD
* The search starts at code 0, where nothing drives VOUT. An ideal sink then pulls VOUT far below
* 0 V and the operating point fails at slow_cold, so the load falls linearly with VOUT below 0.8 V.
vload_set load_set 0 {iload > 0 ? iload : 0.5m}
rload_set load_set 0 1meg
bload vout 0 i = v(load_set) * min(1, max(v(vout), 0) / 0.8)
cvco vout 0 5p
vprobe probe 0 {iload}
rprobe probe 0 1meg
vfall_probe fall_probe 0 {fall}
rfall_probe fall_probe 0 1meg

.control
* LOADS
* 0.5, 5 and 10 mA in turn. With iload given (the loop-gain rows), the search still climbs
* through the lighter loads, but only that load is reported. With fall = 1 as well, the search
* climbs all three loads unreported and then returns to the given load from the 10 mA code.
* The sources are read without an operating point, which the search's first one would repeat.
let given = @vprobe[dc]
let fall_given = @vfall_probe[dc]
let supply = @vvin[dc]
set supply_v = "$&supply"
set given_load = "$&given"
set fixed_load = 0
set after_fall = 0
set loads = ( 0.0005 0.005 0.01 )
if given > 0
  set fixed_load = 1
  if fall_given > 0.5
    set after_fall = 1
    set loads = ( 0.0005 0.005 0.01 $given_load )
  end
end
if fall_given > 0.5
  if $fixed_load = 0
    echo "Error: fall = 1 needs iload"
    quit
  end
end

set worst_error = 0
set worst_pm = 1000
set code = 0
set worst_code = 0
set stride = 1
set pass = 0
set wr_singlescale
set wr_vecnames
option numdgt = 7
echo "load code v(vout) vlo" > parked.dat
foreach load $loads
  let pass_next = $pass + 1
  set pass = "$&pass_next"
  set falling = 0
  if $after_fall = 1
    if $pass = 4
      set falling = 1
    end
  end
  if $fixed_load = 1
    let beyond = ($load gt $given_load * 1.001) * ($after_fall eq 0)
    if beyond
      break
    end
  end

  * Each load starts from the code parked at the lighter one before it, as the controller does after
  * a load step. From code 0 at 10 mA VOUT sits near 0.2 V, and at slow_cold the operating points of
  * those first codes failed.
  alter vload_set dc = $load
  set parked = $falling
  if $falling = 1
    echo "load falls from 0.01 A to $load A at code $code"
  end
  set went_up = 0
  set done = 0
  set steps = 0
  set solved = -1
  set search = 0

  * PARK SEARCH
  * up while below, park on entering the window, then up on below or at_floor and down on
  * above with at_ceiling, as the controller does in PARK; comparator offsets are left out
  * The code and the load change through their sources with alter, without a reset. With
  * alterparam and a reset, slow_cold sample 4 failed at 5 mA through every fallback.
  * Each operating point is solved from zero, so it does not depend on the path to its code. The
  * code of the last one is not solved again, and steps counts the operating points solved.
  while $done = 0
    set at = $code
    if $search = 1
      set at = $probe
    end
    if $at ne $solved
      foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
        let level = ($at gt $k) * $supply_v
        alter ven$k dc = $&level
      end
      op
      set solved = $at
      let count = $steps + 1
      set steps = "$&count"
    end
    let below = v(xdut.vreff) gt v(xdut.fb_lo)
    let above = v(xdut.fb_hi) gt v(xdut.vreff)
    let floor = v(at_floor) gt v(vin) / 2
    let ceiling = v(at_ceiling) gt v(vin) / 2

    if $search = 1
      * CLIMB
      * The first probe lies as far above the start code as the last climb went (one unit at first).
      * The probes step away from it by 1, 2, 4 ... units while they read as it did, then halve the
      * gap, and the search parks on the first code with neither below nor at_floor, or ends at 32.
      let clear = (below + floor) eq 0
      if clear
        set hi = $at
      else
        set lo = $at
      end
      if $span = 0
        let way = 1 - 2 * clear
        set way = "$&way"
      end
      let gap = $hi - $lo
      let widen = $galloping * (clear eq ($way lt 0)) * (gap gt 1)
      if widen
        let span = 2 * $span + ($span eq 0)
        set span = "$&span"
        let reach = $base + $way * span
        if reach > $hi - 1
          let reach = $hi - 1
        end
        if reach < $lo + 1
          let reach = $lo + 1
        end
        set probe = "$&reach"
      else
        set galloping = 0
        if gap > 1
          let middle = floor(($lo + $hi) / 2)
          set probe = "$&middle"
        else
          let stride = $hi - $code
          set stride = "$&stride"
          set search = 0
          set code = $hi
          set parked = 1
          set went_up = 0
          if $hi = 32
            set done = 1
          end
        end
      end
    else
      * TRACK parks on the first sample past "below", even one that reads "above", and never
      * reverses; both states keep one unit
      let up = below
      let down = above * (below eq 0) * ($went_up eq 0)
      if $parked = 1
        let up = (below + floor) gt 0
        let down = above * ceiling * (up eq 0)
      end

      * PARK AFTER THE FALL
      * At DC a flag that holds outlasts every count of the controller, so PARK steps up on at_floor
      * unless VOUT is above the window, and down on at_ceiling unless VOUT is below it.
      if $falling = 1
        let up = floor * (above eq 0)
        let down = ceiling * (below eq 0) * (up eq 0)
      end
      let next = $code + up - down
      if next > 32
        let next = 32
      end
      if next < 1
        let next = 1
      end

      * A step up outside the fall goes on up, through TRACK and PARK in turn, while below or
      * at_floor holds, and parks on the first code where neither holds. At a fixed load, more
      * enabled units never lower VOUT or pull VLO down to its floor, so CLIMB searches for it.
      let climb = up * ($falling eq 0) * (next lt 32)
      if climb
        let base = $code + $stride
        if base > 31
          let base = 31
        end
        set base = "$&base"
        set probe = $base
        set search = 1
        set galloping = 1
        set span = 0
        set lo = $code
        set hi = 32
      else
        if next = $code
          if $parked = 1
            set done = 1
          end
          set parked = 1
          set went_up = 0
        else
          set parked = $falling
          if up > 0
            set went_up = 1
          end
        end
        if next = 32
          if up > 0
            set done = 1
          end
        end
        set code = "$&next"
      end
    end
    if $steps > 80
      set done = 2
    end
  end

  * OPERATING POINT
  let error = abs(v(vout) - 1) * 1000
  let vlo = v(xdut.vlo)
  set vlo_now = "$&vlo"
  if $done = 2
    echo "search at $load A did not settle in 80 operating points"
    let error = 1000
  end
  echo "load $load A: code $code, VOUT error $&error mV, VLO $&vlo V"
  echo "load $load A: $steps operating points in the search"
  if $falling = 1
    echo "load $load A after 0.01 A: at_floor $&floor, at_ceiling $&ceiling"
  end
  let vout_now = v(vout)
  echo "$load $code $&vout_now $vlo_now" >> parked.dat
  if $fixed_load = 1
    let unreported = ($load lt $given_load * 0.999) + ($after_fall gt $falling)
    if unreported
      continue
    end
  end
  if error > $worst_error
    set worst_error = "$&error"
  end

  if sweeps = 0
    continue
  end

  * LOOP GAIN
  alter @vinject[acmag] = 1
  alter @vvin[acmag] = 0
  ac dec 20 10 100meg
  let loop = -v(fb) / v(fbin)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac ugf when loop_mag = 1
  meas ac gain_1k find loop_mag at = 1k
  let stage = mag(v(xdut.vlo) / (v(xdut.xea.dp) - v(xdut.xea.dn)))
  meas ac stage_1k find stage at = 1k
  meas ac phase_ugf find loop_phase at = $&ugf
  let pm = 180 + phase_ugf
  echo "load $load A: phase margin $&pm deg at $&ugf Hz, loop gain $&gain_1k at 1 kHz, output stage gain $&stage_1k"
  if pm < $worst_pm
    set worst_pm = "$&pm"
    set ugf = "$&ugf"
    set gain_1k = "$&gain_1k"
    set stage_1k = "$&stage_1k"
    set vlo = "$vlo_now"
    set worst_code = $code
  end

  * SUPPLY REJECTION
  alter @vinject[acmag] = 0
  alter @vvin[acmag] = 1
  ac dec 20 10 100meg
  let rejection = -db(v(vout) / v(vin))
  wrdata psrr_{$load}.dat rejection
  meas ac psrr_1k find rejection at = 1k
  meas ac psrr_100k find rejection at = 100k
  if $load = 0.005
    set psrr_1k = "$&psrr_1k"
    set psrr_100k = "$&psrr_100k"
  end
end

* FIGURES
echo "error_mv = $worst_error"
if sweeps = 1
  echo "pm_deg = $worst_pm"
  echo "ugf_hz = $ugf"
  echo "gain_1k = $gain_1k"
  echo "vlo_v = $vlo"
  echo "output_stage_gain = $stage_1k"
  echo "code = $worst_code"
end
if sweeps = 1 and $fixed_load = 0
  echo "psrr_1k_db = $psrr_1k"
  echo "psrr_100k_db = $psrr_100k"
end
.endc
