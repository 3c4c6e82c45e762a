"""Block decks of the converter's model, and the stage-1 transistor run it is compared with."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from siacor.wrdata import DataError, crossings, read_wrdata

PERIOD = 100e-9
FULL_SCALE = 0.8
VCM = 0.9
VARIANTS = ("s1", "s2", "sq")

# agreement inputs as fractions of full scale, one a conversion after two warm-up ones
HELD_INPUTS = (-0.95, -0.3, 0.3, 0.95)
SINE_HZ = 4.9e6
WARMUP = 2
INPUT_CHANGE = 5e-9
SINE_STEP = 0.1e-9
RESIDUE_LEAD = 0.2e-9

# a figure line of the decks' own echo
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|check failed|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|undefined parameter|unable to open|can't evaluate|measure .*failed", re.I)


class SimulationError(DataError):
    """A block deck failed, or did not give a figure the model needs."""


def supplies():
    return """* supplies, reference and bias through the bench's source impedances
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25
iib 0 ibias 10u
vclk clk_s 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
"""


def extracted_core(netlist):
    """True when the netlist holds stage 1 itself, as the core's flat extraction."""
    return re.search(r"^\.subckt\s+stage1\s", Path(netlist).read_text(errors="replace"), re.I | re.M) is not None


def deck_head(title, header, netlist, root=None):
    lines = [title, "", f'.include "{header}"', f'.include "{netlist}"']
    if root:
        if not extracted_core(netlist):
            lines.append(f'.include "{root}/spice/stage1.spice"')
        lines.append(f'.include "{root}/spice/stage2.spice"')
    return "\n".join(lines) + "\n\n"


def start_check(starts):
    """Control lines that read each initial condition back at time zero and stop the run if one is off.

    ngspice ignores an .ic on a name that reaches no node without a word, and its transient fallback of a
    failed operating point drops every .ic, so the run must not go on in either case.
    """
    # compose makes a single value a scalar, which ngspice then refuses to index
    if len(starts) < 2:
        raise ValueError("the start check needs two or more nodes")
    nodes = [node for node, _ in starts]
    names = [node.replace(".", "_") for node in nodes]
    values = [f"{volts:g}" for _, volts in starts]
    return f"""set start_nodes = ( {' '.join(nodes)} )
set start_names = ( {' '.join(names)} )
compose start_values values {' '.join(values)}
let start_index = 0
while start_index < length(start_values)
  let element = start_index + 1
  set node = $start_nodes[$&element]
  set name = $start_names[$&element]
  let start = -1e9
  let start = v($node)[0]
  if start < -1e8
    echo "error: no node $node to start from"
    quit 1
  end
  echo "ic_{{$name}}_v = $&start"
  if abs(start - start_values[start_index]) > 1m
    echo "error: $node starts at $&start V, not at its initial condition"
    quit 1
  end
  let start_index = start_index + 1
end
"""


def ic_line(starts):
    return ".ic " + " ".join(f"v({node})={volts:g}" for node, volts in starts)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {volts:.6f}" for time, volts in points) + ")"


# passives

CAPACITORS = ("sp", "fp", "sn", "fn")
# the summing node that each capacitor's top plate sits on in the MDAC
SIDE = {"sp": "sump", "fp": "sump", "sn": "sumn", "fn": "sumn"}


def passives_deck(header, netlist):
    """refnet's operating point on the 25 ohm sources, and every capacitor of cap_s1, cap_s2, cap_sq by AC.

    Each capacitor is measured as the MDAC connects it: the top plates of a side share one summing
    node, held at AC ground, and only that capacitor's bottom plate is driven. Coupling from its
    bottom plate to the other top plate of the side counts, and the summing node's own parasitic,
    which the model adds apart, does not.
    """
    body = [supplies(), "xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet", ""]
    body.append("* one array per capacitor, top plates on their summing nodes, that capacitor's bottom plate driven")
    for cell in ("cap_s1", "cap_s2", "cap_sq"):
        for driven in CAPACITORS:
            name = f"{cell}_{driven}"
            nets = []
            for capacitor in CAPACITORS:
                nets += [f"{name}_{SIDE[capacitor]}", f"{name}_{capacitor}_bot"]
                ac = " ac 1" if capacitor == driven else ""
                body.append(f"v{name}_{capacitor}_bot {name}_{capacitor}_bot 0 dc 0{ac}")
            for node in ("sump", "sumn"):
                body.append(f"v{name}_{node} {name}_{node} 0 dc 0")
            body.append(f"x{name} {' '.join(nets)} 0 {cell}")
    body.append("""
.control
set num_threads=1
op
let vref = v(vrefp) - v(vrefn)
let high_threshold = v(t5) - v(t3)
let outer_threshold = v(t6) - v(t2)
let ladder_ua = 1e6 * abs(i(vrp_s))
echo "vref_v = $&vref"
echo "high_threshold_v = $&high_threshold"
echo "outer_threshold_v = $&outer_threshold"
echo "ladder_ua = $&ladder_ua"
ac lin 1 1meg 1meg""")
    for cell in ("cap_s1", "cap_s2", "cap_sq"):
        for driven in CAPACITORS:
            name = f"{cell}_{driven}"
            body.append(f"let farads = abs(imag(i(v{name}_{SIDE[driven]}))) / (2 * pi * 1meg)")
            body.append("let femtofarads = farads * 1e15")
            body.append(f'echo "{name}_ff = $&femtofarads"')
    body += [".endc", ".end"]
    return deck_head("model block deck: reference ladder and capacitor arrays", header, netlist) + "\n".join(body) + "\n"


# ota variants

OTA_LOADS = {
    # (cs = cf unit side in um, next stage's sampling caps side, ctop guess)
    "s1": (15.51, 15.51, "60f"),
    "s2": (10.967, 10.967, "27f"),
    "sq": (7.755, 10.967, "9f"),
}


def ota_deck(header, netlist, variants=VARIANTS):
    """Each OTA closed at a feedback factor near 0.45 with its next stage's caps as load.

    The OTA is clocked to a steady state first, then its CMFB control node is held at the settled value
    for the DC sweep, the AC run and the noise run.
    """
    body = [supplies(), """vwell well 0 {vdd}
xbias ibias ib_s1 ib_s2 ib_sq ib4 ib5 ib6 vdda 0 bias
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases, sample first; the dc values hold the amplify phase for op, dc, ac and noise
vps ps 0 dc 0 pulse({vdd} 0 47n 0.5n 0.5n 53n 100n)
vpsb psb 0 dc {vdd} pulse(0 {vdd} 47n 0.5n 0.5n 53n 100n)
vpa pa 0 dc {vdd} pulse(0 {vdd} 50n 0.5n 0.5n 46n 100n)
vpab pab 0 dc 0 pulse({vdd} 0 50n 0.5n 0.5n 46n 100n)

* three balanced cycles for the cmfb, then +0.4 V, -0.4 V and 0 V differential
vinp_s inp_s 0 pwl(0 0.9 310n 0.9 311n 1.1 410n 1.1 411n 0.7 510n 0.7 511n 0.9)
vinn_s inn_s 0 pwl(0 0.9 310n 0.9 311n 0.7 410n 0.7 411n 1.1 510n 1.1 511n 0.9)

* bench switches stand in for the stage switch cells
.subckt tgate a b on onb well vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp a onb b well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* the dc sweep moves both outputs through the differential feedback path
vsweep sweep 0 dc 0
"""]
    for k in variants:
        unit, load, ctop = OTA_LOADS[k]
        body.append(f"""* ota_{k}
rinp_{k} inp_s vinp_{k} 100
rinn_{k} inn_s vinn_{k} 100
xsa_p_{k} vinp_{k} csp_{k} ps psb well 0 tgate
xsb_p_{k} vinp_{k} cfp_{k} ps psb well 0 tgate
xsc_p_{k} sump_{k} vcm ps psb well 0 tgate
xsd_p_{k} csp_{k} dacp_{k} pa pab well 0 tgate
xse_p_{k} cfp_{k} outp_{k} pa pab well 0 tgate
xsa_n_{k} vinn_{k} csn_{k} ps psb well 0 tgate
xsb_n_{k} vinn_{k} cfn_{k} ps psb well 0 tgate
xsc_n_{k} sumn_{k} vcm ps psb well 0 tgate
xsd_n_{k} csn_{k} dacn_{k} pa pab well 0 tgate
xse_n_{k} cfn_{k} outn_{k} pa pab well 0 tgate
xsr_{k} outp_{k} outn_{k} ps psb well 0 tgate
xcs_p_{k} sump_{k} csp_{k} sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcf_p_{k} sump_{k} cfp_{k} sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcs_n_{k} sumn_{k} csn_{k} sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xcf_n_{k} sumn_{k} cfn_{k} sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
ctop_p_{k} sump_{k} 0 {ctop}
ctop_n_{k} sumn_{k} 0 {ctop}
* next stage's sampling caps (its own cells are not in this deck) and the comparators' gates
xcl_p_{k} outp_{k} vcm sky130_fd_pr__cap_mim_m3_1 w={load} l={load}
xcl_n_{k} outn_{k} vcm sky130_fd_pr__cap_mim_m3_1 w={load} l={load}
xcc_p_{k} outp_{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcc_n_{k} outn_{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
* injection for ac and noise in series with the dac side of Cs
vdac_p_{k} dacp_{k} vcm dc 0 ac 0.5
vdac_n_{k} dacn_{k} vcm dc 0 ac 0.5 180
* dc path for the sweep, differential only; a resistive cm path lets the operating point latch
vsum_{k} sumcm_{k} 0 dc 0.9
efb_p_{k} fb_p_{k} sumcm_{k} outp_{k} outn_{k} 0.225
efb_n_{k} fb_n_{k} sumcm_{k} outn_{k} outp_{k} 0.225
eof_p_{k} ref_p_{k} fb_p_{k} sweep 0 1
eof_n_{k} ref_n_{k} fb_n_{k} sweep 0 -1
rfb_p_{k} sump_{k} ref_p_{k} 1g noisy=0
rfb_n_{k} sumn_{k} ref_n_{k} 1g noisy=0
xdut_{k} sumn_{k} sump_{k} outp_{k} outn_{k} vcm ib_{k} ps psb pa pab vdda 0 ota_{k}
rhold_{k} xdut_{k}.cmc hold_{k} 1g noisy=0
vhold_{k} hold_{k} 0 dc 0.7
""")
    starts = [(f"{node}_{k}", 0.9) for k in variants for node in ("outp", "outn")]
    starts += [(f"xdut_{k}.cmc", 0.7) for k in variants]
    body.append(f"""* start near the clocked state, because the cmfb has no dc path
{ic_line(starts)}
""")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "setplot const"]
    for k in variants:
        control.append(f"let cmcset_{k} = 0")
        control.append(f"let sumset_{k} = 0")
        control.append(f"let ocmset_{k} = 0")
        control.append(f"let swing_{k}_0 = 0")
        control.append(f"let swing_{k}_19 = 0")
    control.append("let step = 0")
    saves = " ".join(f"outp_{k} outn_{k} xdut_{k}.cmc sump_{k} sumn_{k}" for k in variants)
    control += [f"save sweep vcm {saves}", "tran 0.2n 600n", start_check(starts)]
    for k in variants:
        control.append(f"""let vd = outp_{k} - outn_{k}
let vc = (outp_{k} + outn_{k}) / 2
let cm = xdut_{k}.cmc
let sc = (sump_{k} + sumn_{k}) / 2
meas tran vhi find vd at=396n
meas tran vlo find vd at=496n
meas tran vbal find vd at=596n
meas tran ocm find vc at=596n
meas tran sum find sc at=596n
meas tran cmc find cm at=596n
meas tran cmcold find cm at=296n
let lo = 0.2 * vhi
let hi = 0.8 * vhi
meas tran tlo when vd=$&lo rise=1 td=350n
meas tran thi when vd=$&hi rise=1 td=350n
let lo = 0.2 * vlo
let hi = 0.8 * vlo
meas tran ulo when vd=$&lo fall=1 td=450n
meas tran uhi when vd=$&hi fall=1 td=450n
let rise = 1e-6 * 0.6 * vhi / (thi - tlo)
let fall = -1e-6 * 0.6 * vlo / (uhi - ulo)
let slew = rise
if fall < rise
  let slew = fall
end
let drift = 1000 * abs(cmc - cmcold)
let cmcset_{k} = cmc
let sumset_{k} = sum
let ocmset_{k} = ocm
echo "ota_{k}_step_up_v = $&vhi"
echo "ota_{k}_step_down_v = $&vlo"
echo "ota_{k}_balance_v = $&vbal"
echo "ota_{k}_clocked_cm_v = $&ocm"
echo "ota_{k}_cmc_v = $&cmc"
echo "ota_{k}_cmc_drift_mv = $&drift"
echo "ota_{k}_slew_v_per_us = $&slew"
""")
    for k in variants:
        control.append(f"""let hold = cmcset_{k}
alter vhold_{k} dc = $&hold
let hold = sumset_{k}
alter vsum_{k} dc = $&hold
alter rhold_{k} = 100meg""")
    control.append("""* the hold must reach the ota's own cmc
* A name that misses it makes a new, dangling node that the hold alone sets, so the output common
* mode must cross vcm when the hold goes from 0 to 1.9 V.""")
    for level in ("0", "1.9"):
        control += [f"alter vhold_{k} dc = {level}" for k in variants]
        control.append("op")
        for k in variants:
            control.append(f"let swing_{k}_{level.replace('.', '')} = (v(outp_{k}) + v(outn_{k})) / 2 - v(vcm)")
    for k in variants:
        control.append(f"""if swing_{k}_0 < 0.2 or swing_{k}_19 > -0.2
  echo "error: the hold of ota_{k} does not move its output common mode, so xdut_{k}.cmc is not its cmfb node"
  quit 1
end
let hold = cmcset_{k}
alter vhold_{k} dc = $&hold""")
    control.append("""* leakage through the hold resistor moves cmc, so the source is trimmed until cmc sits on its clocked value
while step < 3
  op""")
    for k in variants:
        control.append(f"  let hold = cmcset_{k} - v(xdut_{k}.cmc) + @vhold_{k}[dc]")
        control.append(f"  alter vhold_{k} dc = $&hold")
    control += ["  let step = step + 1", "end", "* the save list of the transient would leave the noise run empty", "delete all", "op"]
    for k in variants:
        control.append(f"""let shift = 1000 * ((v(outp_{k}) + v(outn_{k})) / 2 - ocmset_{k})
echo "ota_{k}_op_cm_shift_mv = $&shift"
if abs(shift) > 10
  echo "check failed: ota_{k} output common mode at the operating point is $&shift mV from the clocked one"
end""")
    for k in variants:
        control.append(f"""noise v(outp_{k}, outn_{k}) vdac_p_{k} dec 20 1k 10g
let total = onoise_total * 1e6
echo "ota_{k}_output_noise_uv = $&total"
""")
    control.append("dc vsweep -0.2 0.2 0.01")
    names = []
    for k in variants:
        control.append(f"let out_{k} = v(outp_{k}) - v(outn_{k})")
        control.append(f"let in_{k} = v(sumn_{k}) - v(sump_{k})")
        control.append(f"let cm_{k} = (v(outp_{k}) + v(outn_{k})) / 2")
        names += [f"out_{k}", f"in_{k}", f"cm_{k}"]
    control += ["* wrdata files carry a time scale, so the sweep stands in for it",
                "let time = v(sweep)", "setscale time", f"wrdata ota_sweep.txt {' '.join(names)}",
                "ac dec 40 100k 3g"]
    for k in variants:
        control.append(f"""let gain = mag(v(outp_{k}) - v(outn_{k}))
let g0 = gain[0]
let half = g0 / sqrt(2)
meas ac f3db when gain=$&half fall=1
let f3db = f3db / 1e6
echo "ota_{k}_closed_gain = $&g0"
echo "ota_{k}_f3db_mhz = $&f3db"
""")
    control += [".endc", ".end"]
    text = "\n".join(body) + "\n" + "\n".join(control) + "\n"
    return deck_head("model block deck: ota variants closed at a feedback factor of 0.45", header, netlist) + text


def read_ota_sweep(path, variants=VARIANTS):
    """{variant: (output volts, input volts, output common mode)} of the DC sweep, the output rising."""
    names = [f"{quantity}_{k}" for k in variants for quantity in ("out", "in", "cm")]
    data = read_wrdata(path, names)
    curves = {}
    for k in variants:
        out, into, cm = data[f"out_{k}"], data[f"in_{k}"], data[f"cm_{k}"]
        order = np.argsort(out)
        out, into, cm = out[order], into[order], cm[order]
        if np.any(np.diff(out) <= 0) or out[0] > -0.8 or out[-1] < 0.8:
            raise SimulationError(f"ota_{k}: the DC sweep does not cover +-0.8 V with a rising output")
        curves[k] = (out, into, cm)
    return curves


# sampling network

SAMPLE_GAIN = 100
SAMPLE_CROSSING = 2.5 * PERIOD


def sine_points(start, stop, crossing, hz=SINE_HZ, amplitude=FULL_SCALE, step=SINE_STEP):
    """Differential sine with a rising zero crossing at crossing, as (time, volts) from start to stop."""
    times = np.arange(start, stop + step / 2, step)
    return [(float(t), amplitude * math.sin(2 * math.pi * hz * (t - crossing))) for t in times]


def side_points(points, sign):
    return [(time, sign * volts / 2) for time, volts in points]


def sampling_deck(header, netlist):
    """sw_s1 and cap_s1 behind clkgen with an ideal bench amplifier in place of ota_s1.

    Conversion 1 holds 0 V and conversion 2 samples a 4.9 MHz full-scale sine near its zero crossing, so
    the held value gives the sampling instant of the whole input path. A second, static sw_s1 gives Ron(V).
    """
    points = [(0.0, 0.0), (2 * PERIOD + INPUT_CHANGE, 0.0)]
    points += sine_points(2 * PERIOD + INPUT_CHANGE + SINE_STEP, 3 * PERIOD + 15e-9, SAMPLE_CROSSING)
    body = [supplies(), f"""vinp vinp_s vcm_s {pwl(side_points(points, 1))}
vinn vinn_s vcm_s {pwl(side_points(points, -1))}
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet

* stage 1 without its ota; D = 0 is forced, so the cs bottoms are shorted in the amplify phase
xsw vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn resp resn vcm vrefp vrefn cinp cinn h0 l0 b1 b0
+ p1 p1b p1e p1eb p2 p2b vdda 0 sw_s1
xcap sump sp_bot sump fp_bot sumn sn_bot sumn fn_bot 0 cap_s1
xhigh cinp cinn t5 t3 c1 h hb vdda 0 comp
xlow cinp cinn t3 t5 c1 l lb vdda 0 comp
vh0 h0 0 0
vl0 l0 0 {{vdd}}

* ideal amplifier with a gain of {SAMPLE_GAIN} and a 1 kohm output
eop aop vcm sumn sump {SAMPLE_GAIN / 2}
eon aon vcm sump sumn {SAMPLE_GAIN / 2}
rop aop resp 1k
ron aon resn 1k

* stage 2 as the load of the residue and of the clocks, its ota left out
xsw2 resp resn sp2 fp2 sn2 fn2 sum2p sum2n res2p res2n vcm vrefp vrefn cin2p cin2n h2 l2 b12 b02
+ p2 p2b p2e p2eb p1 p1b vdda 0 sw_s2
xcap2 sum2p sp2 sum2p fp2 sum2n sn2 sum2n fn2 0 cap_s2
xhigh2 cin2p cin2n t5 t3 c2 h2 hb2 vdda 0 comp
xlow2 cin2p cin2n t3 t5 c2 l2 lb2 vdda 0 comp
rsum2p sum2p vcm 100meg
rsum2n sum2n vcm 100meg
rres2p res2p vcm 10k
rres2n res2n vcm 10k

* static sw_s1 for Ron(V): sample phase on, 1 mV across the Cs+ gate and across the top-plate switch
vps_r ps_r 0 {{vdd}}
vpsb_r psb_r 0 0
vpa_r pa_r 0 0
vpab_r pab_r 0 {{vdd}}
vl_r l_r 0 0
vin_r vin_r 0 0.9
vtg_r vin_r sp_r 1m
vinn_r vinn_r 0 0.9
vtop_r vcm sump_r 1m
vop_r outp_r vcm 0
von_r outn_r vcm 0
xsw_r vin_r vinn_r sp_r fp_r sn_r fn_r sump_r sumn_r outp_r outn_r vcm vrefp vrefn cinp_r cinn_r l_r l_r b1_r b0_r
+ ps_r psb_r ps_r psb_r pa_r pab_r vdda 0 sw_s1
"""]
    control = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin_r 0.5 1.3 0.02
let ron = 1m / abs(i(vtg_r))
let rtop = 1m / abs(i(vtop_r))
let time = v(vin_r)
setscale time
wrdata sampling_ron.txt ron rtop
save vinp_s vinn_s resp resn p1 p1e p2 p2e
tran 0.1n 312n
let vin = v(vinp_s) - v(vinn_s)
let res = v(resp) - v(resn)
wrdata sampling.txt vin res p1 p1e p2 p2e
.endc
.end
"""
    return deck_head("model block deck: stage-1 sampling network and switch on-resistance", header, netlist) \
        + "\n".join(body) + control


def level_at(data, name, time):
    return float(np.interp(time, data["time"], data[name]))


def next_edge(data, name, after, vdd, rising=False):
    """First crossing of half supply, downwards unless rising, after a time."""
    edges = crossings(data["time"], data[name], vdd / 2, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise SimulationError(f"{name} does not {'rise' if rising else 'fall'} after {after * 1e9:.0f} ns")
    return float(edges[0])


def residue_reading(data, conversion, vdd, lead=RESIDUE_LEAD):
    """Residue of a conversion 0.2 ns before p2e falls, the instant at which stage 2 takes it."""
    end = next_edge(data, "p2e", conversion * PERIOD + 0.7 * PERIOD, vdd)
    if end > (conversion + 1.2) * PERIOD:
        raise SimulationError(f"conversion {conversion}: p2e does not end its amplify phase")
    if level_at(data, "p2e", end - lead) < 0.9 * vdd:
        raise SimulationError(f"conversion {conversion}: p2e had started to fall at the residue instant")
    return level_at(data, "res", end - lead), end


def read_sampling(directory, vdd, cs_over_cf, cp_over_cf=0.1):
    """Timing and sampling figures of the sampling deck."""
    data = read_wrdata(Path(directory) / "sampling.txt", ["vin", "res", "p1", "p1e", "p2", "p2e"])
    ron = read_wrdata(Path(directory) / "sampling_ron.txt", ["ron", "rtop"])

    # closed-loop gain of the ideal amplifier, the summing-node parasitic a rough tenth of Cf
    gain = (1 + cs_over_cf) / (1 + (1 + cs_over_cf + cp_over_cf) / SAMPLE_GAIN)
    held_dc = residue_reading(data, 1, vdd)[0] / gain
    held_sine, amplify_end = residue_reading(data, 2, vdd)
    held_sine /= gain
    sample_edge = next_edge(data, "p1e", 2 * PERIOD + 0.3 * PERIOD, vdd)
    amplify_start = next_edge(data, "p2", sample_edge, vdd, rising=True)
    slope = 2 * math.pi * SINE_HZ * FULL_SCALE
    instant = SAMPLE_CROSSING + (held_sine - held_dc) / slope
    return {
        "sample_edge": sample_edge - 2 * PERIOD,
        "sample_instant": instant - 2 * PERIOD,
        "amplify_time": amplify_end - RESIDUE_LEAD - amplify_start,
        "residue_time": amplify_end - RESIDUE_LEAD - 2 * PERIOD,
        "held_offset": held_dc,
        "ron_volts": ron["time"],
        "ron_ohm": ron["ron"],
        "rtop_ohm": float(np.max(ron["rtop"])),
    }


# stage-1 transistor run

def agreement_points(crossing):
    """Each conversion's input: two warm-up conversions at 0 V, the held inputs, then a sine through 0 V."""
    points, level = [(0.0, 0.0)], 0.0
    for number, x in enumerate(HELD_INPUTS):
        change = (WARMUP + number) * PERIOD + INPUT_CHANGE
        points += [(change, level), (change + 1e-9, x * FULL_SCALE)]
        level = x * FULL_SCALE
    start = (WARMUP + len(HELD_INPUTS)) * PERIOD + INPUT_CHANGE
    points.append((start, level))
    points += sine_points(start + 1e-9, (WARMUP + len(HELD_INPUTS) + 1) * PERIOD + 15e-9, crossing)
    return points


AGREEMENT_STARTS = [("r1p", 0.9), ("r1n", 0.9), ("xs1.xota.cmc", 0.7), ("r2p", 0.9), ("r2n", 0.9), ("xs2.xota.cmc", 0.7),
                    ("xs1.sump", 0.9), ("xs1.sumn", 0.9), ("xs1.cinp", 0.9), ("xs1.cinn", 0.9)]


def agreement_deck(header, netlist, root, crossing):
    points = agreement_points(crossing)
    # the flat extraction names the OTA's inner node as the flattened schematic does
    cmc = "xs1.xota_cmc" if extracted_core(netlist) else "xs1.xota.cmc"
    starts = [(cmc if node == "xs1.xota.cmc" else node, volts) for node, volts in AGREEMENT_STARTS]
    stop = (WARMUP + len(HELD_INPUTS) + 1) * PERIOD + 12e-9
    return deck_head("model agreement: stage 1 on transistors at five inputs", header, netlist, root) + f"""{supplies()}
vinp vinp_s vcm_s {pwl(side_points(points, 1))}
vinn vinn_s vcm_s {pwl(side_points(points, -1))}
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1_1 b0_1 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stage1
xs2 r1p r1n r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stage2

* the cmfb has no dc path, so the operating point alone can leave the outputs near ground
{ic_line(starts[:6])}

* 1 Tohm from every node to ground gives the floating nodes a dc path: without it gmin stepping
* failed at ss_cold and the transient fallback dropped every initial condition
.option rshunt=1e12

* stage 1 starts in its amplify phase, its summing nodes and comparator inputs on capacitors alone
{ic_line(starts[6:])}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp_s vinn_s p1e p2e b1_1 b0_1 {" ".join(node for node, _ in starts)}
tran 0.1n {stop:.4e}
{start_check(starts)}let vin = v(vinp_s) - v(vinn_s)
let res = v(r1p) - v(r1n)
wrdata stage1_run.txt vin res p1e p2e b1_1 b0_1
.endc
.end
"""


def read_agreement(directory, vdd):
    """Residue and D of each of the five compared conversions."""
    data = read_wrdata(Path(directory) / "stage1_run.txt", ["vin", "res", "p1e", "p2e", "b1_1", "b0_1"])
    rows = []
    for conversion in range(WARMUP, WARMUP + len(HELD_INPUTS) + 1):
        residue, end = residue_reading(data, conversion, vdd)
        b1 = level_at(data, "b1_1", end) > vdd / 2
        b0 = level_at(data, "b0_1", end) > vdd / 2
        rows.append((residue, 2 * b1 + b0 - 1))
    return rows


# running decks

def run_decks(directory, decks, parallel=2):
    """Write and run decks {name: text} two at a time; {name: {figure: value}} from their logs."""
    directory = Path(directory)
    pending = list(decks.items())
    running, results = [], {}
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            (directory / f"{name}.sp").write_text(text)
            log = open(directory / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log,
                                       stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
            running.append((name, process, log))
        name, process, log = running.pop(0)
        process.wait()
        log.close()
        results[name] = read_log(directory / f"{name}.log", process.returncode)
    return results


def read_log(path, returncode=0):
    text = Path(path).read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if returncode or bad:
        raise SimulationError(f"{path.name}: " + (bad[0] if bad else f"ngspice exited with {returncode}"))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"{path.name}: {match[1]} has no value") from None
    return figures
