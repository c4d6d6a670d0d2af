"""The block decks that the model takes its parameters from, one ngspice run each."""

from .chain import BITS

REFERENCE_CODE = 23
LEG_CASES = (("reference", REFERENCE_CODE, True), ("base", 0, False)) \
    + tuple((f"bit{bit}", 1 << bit, False) for bit in range(BITS)) + (("half", 0, True),)
CASE_TIME = 40e-6
CASE_EDGE = 1e-6
OFFSET_WINDOW = 0.4
OFFSET_STEPS = 13
NOISE_SWEEP = "dec 2 0.1 100k 1"


def _top(title, header, netlist, extra=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    lines += [".option method=gear rshunt=1e12", ""]
    return lines


def _trim_sources():
    """Trim controls that follow the case node, one leg case per volt, the reference at 0 V."""
    lines = []
    for bit in range(BITS):
        points = ", ".join(f"{index}, {code >> bit & 1}" for index, (_, code, _) in enumerate(LEG_CASES))
        lines.append(f"Bt{bit} t{bit} 0 V = {{vdd}}*pwl(v(case), {points})")
    points = ", ".join(f"{index}, {int(half)}" for index, (_, _, half) in enumerate(LEG_CASES))
    lines.append(f"Bhf half 0 V = {{vdd}}*pwl(v(case), {points})")
    steps = []
    for index in range(1, len(LEG_CASES)):
        start = index * CASE_TIME
        steps.append(f"{start:g} {index - 1} {start + CASE_EDGE:g} {index}")
    lines.append(f"Vcase case 0 dc 0 PWL(0 0 {' '.join(steps)})")
    return lines


def _bias(enable_core=True, enable_comparator=False):
    core = "{vdd}" if enable_core else "0"
    core_b = "0" if enable_core else "{vdd}"
    cmp = "{vdd}" if enable_comparator else "0"
    cmp_b = "0" if enable_comparator else "{vdd}"
    return [
        "Ibias avdd ibias 2u",
        f"Ven en 0 {core}",
        f"Venb en_b 0 {core_b}",
        f"Vcmp cmp 0 {cmp}",
        f"Vcmpb cmp_b 0 {cmp_b}",
        "Vsk sk 0 0",
        "Vskb sk_b 0 {vdd}",
    ]


def core(header, netlist):
    """Readout core on the bias block: transfer sweep, leg weights at 4 uA, two noise runs."""
    lines = _top("model block run: readout core on its bias", header, netlist)
    lines += ["Vavdd avdd 0 {vdd}"]
    lines += _bias()
    lines += [
        "Xbias avdd 0 ibias en en_b cmp cmp_b sk sk_b ib_ctrl ib_we ib_trim ib_cmp pin bias",
        "Rctl ib_ctrl 0 200k",
        "Rcmp ib_cmp 0 200k",
        "",
        "* references through the bench's 100 Ohm",
        "Vwe_src nwe 0 dc 1.65 ac 1",
        "Rwe nwe vwe 100",
        "Vtop_src ntop 0 2.6",
        "Rtop ntop vtop 100",
        "",
    ]
    lines += _trim_sources()
    lines += [
        "",
        "* force and sense joined at the pin, as the multiplexer does",
        "Xdut avdd 0 vwe pin pin vtop out ib_we ib_trim en t0 t1 t2 t3 t4 t5 half readout_core",
        "Cpin pin 0 5p",
        "Cout out 0 5p",
        "Vam pin sensor 0",
        "Isensor sensor 0 dc 4u ac 1",
        "",
        "* 1 uF, 1 kOhm, 200 kOhm site, joined only for the amplifier noise run",
        "Rlink pin site 1e12",
        "Rs site x 1k",
        "Cdl x sol 1u",
        "Rct x interface 200k",
        "Veq interface sol 0.65",
        "Isite x sol dc 0",
        "Vsol sol 0 1.0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        "",
        "* leg weights at 4 uA, one case every 40 us",
        "* A transient steps through the cases, because a DC sweep of the trim controls falls",
        "* back to gmin stepping at nearly every point on the extracted core.",
        f"tran 1u {len(LEG_CASES) * CASE_TIME:g} 0 1u",
        "let iwe = i(vam)",
        "let ires = -i(vtop_src)",
        "let drop = v(vtop) - v(out)",
        "wrdata legs.dat iwe ires drop",
        "",
        "* transfer at the reference code",
        "dc isensor 0.1u 8u 0.1u",
        "let iwe = i(vam)",
        "let drop = v(vtop) - v(out)",
        "let ires = -i(vtop_src)",
        "let pin_mv = 1000*(v(pin) - v(vwe))",
        "wrdata core_sweep.dat iwe drop ires pin_mv",
        "alter isensor dc = 4u",
        "",
        "* noise of the chain against the pin current, reference code",
        *_noise_run("v(out)", "isensor", "noise_current.raw"),
        "",
        "* the WE amplifier's voltage noise, with the site on the pin",
        "alter rlink = 0.001",
        "alter isensor dc = 0",
        "alter isite dc = 4u",
        *_noise_run("v(out)", "vwe_src", "noise_amplifier.raw"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _noise_run(output, source, raw):
    """A .noise sweep whose spectra are written to a raw file."""
    return [f"noise {output} {source} {NOISE_SWEEP}", "setplot previous", f"write {raw}"]


def control(header, netlist):
    """ctrl_amp holding RE on one 1 uF site while the WE side is held at 1.65 V."""
    lines = _top("model block run: control amplifier on one site", header, netlist)
    lines += ["Vavdd avdd 0 {vdd}"]
    lines += _bias()
    lines += [
        "Xbias avdd 0 ibias en en_b cmp cmp_b sk sk_b ib_ctrl ib_we ib_trim ib_cmp isink bias",
        "Rwe ib_we 0 200k",
        "Rtrim ib_trim 0 200k",
        "Rcmp ib_cmp 0 200k",
        "Visink isink 0 1.65",
        "",
        "Vre_src nre 0 dc 1.0 ac 1",
        "Rre nre vre 100",
        "Xctrl avdd 0 vre re ce ib_ctrl ctrl_amp",
        "Rce ce re 1k",
        "Cpce ce 0 5p",
        "Cpre re 0 5p",
        "",
        "* the site, its pin held where the WE loop holds it",
        "Vpin pin 0 1.65",
        "Rs pin x 1k",
        "Cdl x re 1u",
        "Rct x interface 200k",
        "Veq interface re 0.65",
        "Isens x re 4u",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *_noise_run("v(re)", "vre_src", "noise_control.raw"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def multiplexer(header, netlist):
    """Every site and ical parked at full current, so the park line and switch drop most."""
    lines = _top("model block run: multiplexer, every site parked", header, netlist)
    lines += [
        "Vavdd avdd 0 {vdd}",
        "Vpark_src npark 0 1.65",
        "Rpark npark vpark 100",
        "Rforce force npark 1meg",
        "Rsense sense npark 1meg",
        "Von on 0 {vdd}",
        "Voff off 0 0",
        "Xmux avdd 0 force sense vpark we1 we2 we3 we4 ical off on off on off on off on off on",
        "+ on off on off on off on off on off we_mux",
        "Iwe1 we1 0 8u",
        "Iwe2 we2 0 8u",
        "Iwe3 we3 0 8u",
        "Iwe4 we4 0 8u",
        "Ical ical 0 4u",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let park_mv = 1000*(1.65 - v(we1))",
        "let switch_mv = 1000*(v(vpark) - v(we1))",
        "wrdata park.dat park_mv switch_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator(header, netlist):
    """StrongARM on its bias: preamplifier noise, then the offset by bisection."""
    lines = _top("model block run: comparator offset and noise", header, netlist)
    lines += ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {dvdd}"]
    lines += _bias(enable_core=False, enable_comparator=True)
    lines += [
        "Xbias avdd 0 ibias en en_b cmp cmp_b sk sk_b ib_ctrl ib_we ib_trim ib_cmp isink bias",
        "Rctl ib_ctrl 0 200k",
        "Rwe ib_we 0 200k",
        "Rtrim ib_trim 0 200k",
        "Visink isink 0 1.65",
        "",
        "* out as the comparator sees it: out_res and its two 5 pF",
        "Vsrc src 0 dc 1.8 ac 1",
        "Rsrc src inp 200k",
        "Csrc inp 0 10p",
        "",
        "* vcal, stepped up before the first strobe so that q starts low",
        "Vcal cal0 0 1.8",
        "Vpre cal1 cal0 PULSE(0.2 0 3u 100n 100n 1 1)",
        "Rcal cal1 inn 100",
        "Vclk clk0 0 PULSE(0 {vdd} 1u 20n 20n 2.5u 10u)",
        "Rclk clk0 clk 50",
        "Xdut avdd 0 dvdd inp inn clk ib_cmp q strongarm",
        "Cload q 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* preamplifier noise at its output, source resistance taken out",
        "alter rsrc = 1",
        "alter @vpre[pulse] = [ 0 0 3u 100n 100n 1 1 ]",
        "noise v(xdut.pp, xdut.pn) vsrc dec 5 1 100meg",
        "set out_total = \"$&onoise_total\"",
        "setplot previous",
        "let preamp_gain = onoise_spectrum[0]/inoise_spectrum[0]",
        "set preamp_gain = \"$&preamp_gain\"",
        "setplot new",
        "let cmp_noise_v = $out_total/$preamp_gain",
        "wrdata cmp_noise.dat cmp_noise_v",
        "alter rsrc = 200k",
        "alter @vpre[pulse] = [ 0.2 0 3u 100n 100n 1 1 ]",
        "",
        "* offset: the input where q turns, by bisection",
        f"set low = \"-{OFFSET_WINDOW}\"",
        f"set high = \"{OFFSET_WINDOW}\"",
        f"repeat {OFFSET_STEPS}",
        "  let mid = ($low + $high)/2",
        "  set mid = \"$&mid\"",
        "  let vin = 1.8 + $mid",
        "  alter vsrc dc = $&vin",
        "  tran 20n 14u",
        "  meas tran qend find v(q) at=13.5u",
        "  let half_dvdd = v(dvdd)[0]/2",
        "  if qend > half_dvdd",
        "    set high = \"$mid\"",
        "  else",
        "    set low = \"$mid\"",
        "  end",
        "end",
        "setplot new",
        "let offset_mv = 1000*($low + $high)/2",
        "wrdata cmp_offset.dat offset_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chain(header, netlist, root):
    """Core, multiplexer, ctrl_amp and bias on the bench cell, WE1 at 4 uA, code 23, half on."""
    extra = [f"{root}/spice/potentiostat.spice", f"{root}/benches/lib/cell.spice",
             f"{root}/benches/lib/controls.spice"]
    lines = _top("model block run: whole chain at 4 uA", header, netlist, extra)
    lines += [
        "Vavdd avdd 0 {vdd}",
        "Ibias avdd ibias 2u",
        "Xrefs vwe vpark vre vtop vcal bench_refs",
        "Vctl ictl 0 4",
        "Xcell we1 we2 we3 we4 ce re ical ictl ictl ictl ictl sensor_cell rs=10k cdl=10n rct=100k",
        "Xctl en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf",
        "+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b",
        f"+ static_controls_hv core=1 site=1 code={REFERENCE_CODE}",
        "Xfront avdd 0 ibias we1 we2 we3 we4 ical ce re re vre vwe vpark vtop out sense sense",
        "+ ib_cmp en en_b cmpen cmpen_b sk sk_b t0 t1 t2 t3 t4 t5 hf",
        "+ c1 c1_b c2 c2_b c3 c3_b c4 c4_b cc cc_b p1 p1_b p2 p2_b p3 p3_b p4 p4_b pc pc_b frontend",
        "Rcmp ib_cmp 0 200k",
        "Cout out 0 5p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let iwe = i(v.xcell.xs1.vam)",
        "let drop = v(vtop) - v(out)",
        "wrdata chain.dat iwe drop",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
