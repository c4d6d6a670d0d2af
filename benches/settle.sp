* settle: change-over from ical to WE1 and the settle after it, controls at the logic's times and no clock
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/settle_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vtop ready sink v(xcell.xs1.x) i(v.xcell.xs1.vam) i(v.xcell.xs1.vfar)

* cases: setting 3 at full current, the slowest cell of settings 2, 1 and 0 with the larger
* step of each sign that it meets first, and a 10 nF, 100 Ohm site with no step for the
* charge of the change-over; settle_slowest runs setting 3 at 0.1 uA
foreach case 3 4 5 6 7 8
  set cycles = 3072
  set iv = 8
  set rv = 10k
  set cv = 1u
  set sv = 7m
  set label = s3_plus_8u
  if $case = 4
    set cycles = 1024
    set iv = 0.1
    set rv = 1k
    set label = s2_plus
  end
  if $case = 5
    set cycles = 1024
    set iv = 0.1
    set rv = 100
    set sv = -3m
    set label = s2_minus
  end
  if $case = 6
    set cycles = 96
    set iv = 0.1
    set rv = 100
    set cv = 100n
    set sv = -3m
    set label = s1_minus
  end
  if $case = 7
    set cycles = 8
    set iv = 0.1
    set rv = 1k
    set cv = 10n
    set sv = -3m
    set label = s0_minus
  end
  if $case = 8
    set cycles = 8
    set iv = 0.1
    set rv = 100
    set cv = 10n
    set sv = 0
    set label = charge
  end
  alterparam settle = $cycles
  alterparam isense = $iv
  alterparam rsv = $rv
  alterparam cdlv = $cv
  alterparam step = $sv
  reset
  let stop = 80e-6 + $cycles * 10e-6
  tran 2u $&stop 0 20u
  let we1_i = i(v.xcell.xs1.vam)
  let we1_far = i(v.xcell.xs1.vfar)
  let dl = v(xcell.xs1.x)
  let step = 0 * time + $sv
  set table = settle_{$label}.dat
  wrdata $table out vtop ready sink dl we1_i we1_far step
  destroy all
end
.endc
.end
