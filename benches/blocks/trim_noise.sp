* trim_mirror noise referred to the input current

Vdd avdd 0 {vdd}
Iib 0 ib 1u
Iin 0 in dc 4u ac 1
Vtop top 0 2.6
Vam top out 0
Hsense sense 0 Vam 1
Vc0 code0 0 {vdd}
Vc1 code1 0 {vdd}
Vc2 code2 0 {vdd}
Vc3 code3 0 0
Vc4 code4 0 {vdd}
Vc5 code5 0 0
Vh half 0 0
Xdut avdd 0 in out ib code0 code1 code2 code3 code4 code5 half trim_mirror

.control
set num_threads=1
set sqrnoise
op
let k = i(Vam)/4u
set k = "$&k"
echo "k = $k"
noise v(sense) Iin dec 10 1 1k 1
setplot noise1
let in_1hz_pa = 1e12*sqrt(inoise_spectrum[0])
echo "in_1hz_pa = $&in_1hz_pa"

* contributions at 1 Hz in pA/rtHz at the input, and the least thermal part over the sweep
foreach dev xmn2 xmnlb xmnl0 xmnl2 xmnl4 xmnlh xmcd xmco xmsd xmslb xmsl0 xmsl4 xmba xmbb
  let part = 1e12*sqrt(onoise_n.xdut.{$dev}.nsg13_hv_nmos[0])/$k
  let thermal = vecmin(onoise_n.xdut.{$dev}.nsg13_hv_nmos_idid)
  echo "$dev: $&part pA/rtHz, least thermal $&thermal"
end

* lowest gain, where the legs weigh most
foreach b 0 1 2 4
  alter Vc$b dc = 0
end
op
let k = i(Vam)/4u
echo "k_code0 = $&k"
noise v(sense) Iin dec 10 1 1k
setplot previous
let in_1hz_pa_code0 = 1e12*sqrt(inoise_spectrum[0])
echo "in_1hz_pa_code0 = $&in_1hz_pa_code0"
.endc
.end
