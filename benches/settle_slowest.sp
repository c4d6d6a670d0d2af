* settle_slowest: setting 3 on 1 uF at 10 kOhm and 0.1 uA, both signs of the step
.include $ROOT/spice/readout_core.spice
.include $ROOT/spice/potentiostat.spice
.include $ROOT/benches/lib/cell.spice
.include $ROOT/benches/lib/settle_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vtop ready sink v(xcell.xs1.x) i(v.xcell.xs1.vam) i(v.xcell.xs1.vfar)

* cases: the largest positive and negative steps
foreach case 1 2
  set cycles = 3072
  set iv = 0.1
  set rv = 10k
  set cv = 1u
  set sv = 7m
  set label = s3_plus
  if $case = 2
    set sv = -3m
    set label = s3_minus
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
