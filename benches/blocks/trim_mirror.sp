* trim_mirror gain over code, current and output voltage

Vdd avdd 0 {vdd}
Iib 0 ib 1u
Iin 0 in 4u
Vtop top 0 2.6
Vam top out 0
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0
Vh half 0 0
Xdut avdd 0 in out ib code0 code1 code2 code3 code4 code5 half trim_mirror

.control
set num_threads=1
op
let high = v(avdd)
set high = "$&high"
set worst_4u = 0
set worst_flat = 0

* half = 1 is run as code 64 with all six bits set
foreach code 0 1 23 32 63 64
  let c = $code
  let h = 0
  set name = "k$code"
  if c > 63
    let c = 63
    let h = 1
    set name = "khalf"
  end
  let vh = h*$high
  alter Vh dc = $&vh
  foreach b 0 1 2 3 4 5
    let vb = $high*(floor(c/(2^$b)) % 2)
    alter Vc$b dc = $&vb
  end
  let ideal = (54 + c + 0.5*h)/77
  set ideal = "$&ideal"
  set kmin = 10
  set kmax = 0
  foreach cur 100n 4u 8u
    alter Iin dc = $cur
    op
    let k = i(Vam)/$cur
    echo "{$name}_{$cur} = $&k"
    if k < $kmin
      set kmin = "$&k"
    end
    if k > $kmax
      set kmax = "$&k"
    end
    if $cur eq 4u
      let err = 100*abs(k/$ideal - 1)
      if err > $worst_4u
        set worst_4u = "$&err"
      end
    end
  end
  let flat = 100*($kmax - $kmin)/$ideal
  if flat > $worst_flat
    set worst_flat = "$&flat"
  end
end
echo "k_err_4u_pct = $worst_4u"
echo "k_flat_pct = $worst_flat"

* compliance at full code and 8 uA * 1.52
alter Iin dc = 8u
op
let vin_8u = v(in)
echo "vin_8u = $&vin_8u"
let k_top = i(Vam)/8u
set k_top = "$&k_top"
alter Vtop dc = 1.0
op
let out_droop_pct = 100*($k_top - i(Vam)/8u)/$k_top
echo "out_droop_pct = $&out_droop_pct"
alter Iin dc = 12u
op
let vin_12u = v(in)
let vib = v(ib)
echo "vin_12u = $&vin_12u"
echo "vib = $&vib"

* supply with ib and input removed
alter Iib dc = 0
alter Iin dc = 0
op
let idd_off_na = -1e9*i(Vdd)
echo "idd_off_na = $&idd_off_na"
.endc
.end
