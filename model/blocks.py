import os
import re

from simulate import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 1e6  # capacitances and the OTA's input are read here, near the oscillation
LAG_PERIODS = 4

# Branch strings of the network, each simulated between its two ends
STRINGS = {
    "r1": ("xr1p_", "xr1n_"),
    "r2": ("xr2p_", "xr2n_"),
    "r3": ("xr3p_", "xr3n_"),
    "rq": ("xrqp_", "xrqn_"),
    "rx": ("xrxp_", "xrxn_"),
    "ry": ("xryp_", "xryn_"),
    "rx2": ("xrx2p_", "xrx2n_"),
    "rl": ("xrlp_", "xrln_"),
}
CAPACITORS = {"c1": ("xc1p_", "xc1n_"), "c2": ("xc2p_", "xc2n_")}


# NETLIST OF THE PASSIVES
def network_strings(text, prefix):
    """The instance lines of one branch, units in series or in parallel, and its two end nodes."""
    lines = [line for line in text.splitlines() if line.lower().startswith(prefix)]
    if not lines:
        raise MeasurementError(f"no instances {prefix}* in the network")
    pairs = {tuple(line.split()[1:3]) for line in lines}
    if len(pairs) == 1:
        return lines, list(pairs.pop())
    count = {}
    for line in lines:
        for node in line.split()[1:3]:
            count[node] = count.get(node, 0) + 1
    ends = [node for node in count if count[node] == 1]
    if len(ends) != 2:
        raise MeasurementError(f"{prefix}* is not one string between two ends: {ends}")
    return lines, ends


def wire_capacitance(text, node):
    """The estimated wire load of the network on node, in F."""
    match = re.search(rf"^cwire_\w+\s+{node}\s+\S+\s+([0-9.]+)f\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"no wire load on {node} in the network")
    return float(match.group(1)) * 1e-15


# DECKS
def deck_head(title, environment, network=False):
    lines = [f"* jasper-biquad model fit: {title}",
             f".include {environment['SIGNOFF_HEADER']}",
             f".include {environment['SIGNOFF_NETLIST']}"]
    if network:
        lines += [f".include {ROOT}/spice/jb_network.spice", f".include {ROOT}/spice/jb_biquad.spice"]
    return "\n".join(lines) + "\n"


def passives_deck(environment, network):
    body = ["vmid mid 0 {vdd/2}", "vhigh high 0 {vdd/2+0.01}", "vac ac_drive 0 dc {vdd/2} ac 1"]
    resistors, capacitors = [], []
    for group, table in ((resistors, STRINGS), (capacitors, CAPACITORS)):
        for name, prefixes in table.items():
            for side, prefix in zip("pn", prefixes):
                lines, ends = network_strings(network, prefix)
                label = f"{name}{side}"
                body += [rename_ends(line, ends, label).replace(" VSS ", " 0 ") for line in lines]
                far = "high" if group is resistors else "ac_drive"
                body += [f"vforce_{label} {label}_a {far} 0", f"vsense_{label} {label}_b mid 0"]
                group.append(label)
    control = [".control", "set num_threads=1", "op"]
    control += [f"let {label} = 0.01 / i(vsense_{label})" for label in resistors]
    control.append("wrdata resistors.txt " + " ".join(resistors))
    control.append(f"ac lin 1 {F0:g} {F0:g}")
    control += [f"let {label} = imag(i(vsense_{label})) / (2 * pi * {F0:g})" for label in capacitors]
    control += ["wrdata capacitors.txt " + " ".join(capacitors), ".endc", ".end"]
    return deck_head("resistor strings and integrating capacitors", environment) + "\n".join(body + control) + "\n"


def rename_ends(line, ends, label):
    words = line.split()
    for k in (1, 2):
        if words[k] == ends[0]:
            words[k] = f"{label}_a"
        elif words[k] == ends[1]:
            words[k] = f"{label}_b"
    return " ".join(words)


def ota_deck(environment):
    lines = ["""
.param rsource=200

* SUPPLY, CONTROLS AND BIAS
vdd vdd 0 {vdd}
vpd pd_drive 0 0
vpd_b pd_b_drive 0 {vdd}
rpd pd_drive pd 100
rpd_b pd_b_drive pd_b 100
xbias vdd 0 pd pd_b ib1 ib2 vcm iref iref2 jb_bias
riref vdd iref 10k
riref2 vdd iref2 10k
vground ground 0 {vdd/2}
"""]
    # Each OTA on its own bias output, loaded by 2 pF and two 20 kOhm branches a side, as the
    # ota_gain bench does, and closed at DC only.
    for k in (1, 2):
        lines.append(f"""
* OTA {k}
xota{k} vdd 0 inp{k} inn{k} outp{k} outn{k} vcm ib{k} pd pd_b sense{k} sense{k} jb_ota
cload_p{k} outp{k} 0 2p
cload_n{k} outn{k} 0 2p
rbranch_p{k}a outp{k} ground 20k
rbranch_p{k}b outp{k} ground 20k
rbranch_n{k}a outn{k} ground 20k
rbranch_n{k}b outn{k} ground 20k
lfeedback_p{k} outp{k} inn{k} 1g
lfeedback_n{k} outn{k} inp{k} 1g
vdrive_p{k} drive_p{k} 0 dc 0 ac 0.5
vdrive_n{k} drive_n{k} 0 dc 0 ac 0.5 180
rsource_p{k} drive_p{k} coupled_p{k} {{rsource}}
rsource_n{k} drive_n{k} coupled_n{k} {{rsource}}
ccouple_p{k} coupled_p{k} inp{k} 1
ccouple_n{k} coupled_n{k} inn{k} 1
""")
    lines.append("""
.control
set num_threads=1
op
let vcm1 = (v(outp1) + v(outn1)) / 2
let vcm2 = (v(outp2) + v(outn2)) / 2
wrdata ota_op.txt vcm1 vcm2
ac dec 50 10 1g
let gain1 = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let gain2 = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let input1 = -i(vdrive_p1) / v(inp1)
let input2 = -i(vdrive_p2) / v(inp2)
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
let gain2_re = real(gain2)
let gain2_im = imag(gain2)
let input1_im = imag(input1)
let input2_im = imag(input2)
wrdata ota_ac.txt gain1_re gain1_im gain2_re gain2_im input1_im input2_im
.endc
.end
""")
    return deck_head("OTA gain loaded as in the filter", environment) + "".join(lines)


def switch_deck(environment):
    ends = "rqp rqn rxp rxn r1p r1n r2p r2n r3p r3n".split()
    lines = ["""
vdd vdd 0 {vdd}
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rtest_high high_drive test_high 100
rtest_low low_drive test_low 100
vmid mid 0 {vdd/2}
vforce force 0 {vdd/2+0.01}

* ON-RESISTANCE, TEST MODE (a) AND FILTER MODE (b), VIRTUAL GROUNDS AT VDD/2
xa vdd 0 test_high test_low mid mid mid mid """ + " ".join(f"a_{e}" for e in ends) + """
+ test_low test_high a_ryp a_ryn a_rx2p a_rx2n test_high test_low jb_testsw
xb vdd 0 test_low test_high mid mid mid mid """ + " ".join(f"b_{e}" for e in ends) + """
+ test_low test_high b_ryp b_ryn b_rx2p b_rx2n test_low test_high jb_testsw
"""]
    for mode in "ab":
        lines += [f"vforce_{mode}_{e} {mode}_{e} force 0\n" for e in ends]
        lines += [f"rrest_{mode}_{e} {mode}_{e} mid 1meg\n" for e in ("ryp", "ryn", "rx2p", "rx2n")]
    # RY's switch runs from RY's end to RQ's, which the damping switch holds at the virtual ground.
    lines.append("""
* ON-RESISTANCE, SETTING 2 (s), RQ'S END AT VDD/2
xs vdd 0 test_low test_high mid mid mid mid """ + " ".join(f"s_{e}" for e in ends) + """
+ test_high test_low s_ryp s_ryn s_rx2p s_rx2n test_high test_low jb_testsw
vhold_s_rqp s_rqp mid 0
vhold_s_rqn s_rqn mid 0
""")
    lines += [f"rrest_s_{e} s_{e} mid 1meg\n" for e in ends if e not in ("rqp", "rqn")]
    lines += [f"vforce_s_{e} s_{e} force 0\n" for e in ("ryp", "ryn", "rx2p", "rx2n")]
    lines.append("""
* CAPACITANCE AT THE VIRTUAL GROUNDS IN TEST MODE, BRANCH ENDS HELD AT DC ONLY
xc vdd 0 test_high test_low c_vg1p c_vg1n c_vg2p c_vg2n """ + " ".join(f"c_{e}" for e in ends) + """
+ test_low test_high c_ryp c_ryn c_rx2p c_rx2n test_high test_low jb_testsw
vc_vg1p c_vg1p 0 dc {vdd/2} ac 1
vc_vg1n c_vg1n 0 dc {vdd/2}
vc_vg2p c_vg2p 0 dc {vdd/2} ac 1
vc_vg2n c_vg2n 0 dc {vdd/2}
""")
    lines += [f"rc_{e} c_{e} mid 1meg\n" for e in ends + ["ryp", "ryn", "rx2p", "rx2n"]]
    lines.append(f"""
.control
set num_threads=1
op
let ron_q = 0.01 / -i(vforce_b_rqp)
let ron_x = 0.01 / -i(vforce_a_rxp)
let ron_1 = 0.01 / -i(vforce_b_r1p)
let ron_2 = 0.01 / -i(vforce_a_r2p)
let ron_3 = 0.01 / -i(vforce_a_r3p)
let ron_qn = 0.01 / -i(vforce_b_rqn)
let ron_xn = 0.01 / -i(vforce_a_rxn)
let ron_1n = 0.01 / -i(vforce_b_r1n)
let ron_2n = 0.01 / -i(vforce_a_r2n)
let ron_3n = 0.01 / -i(vforce_a_r3n)
wrdata switches.txt ron_q ron_x ron_1 ron_2 ron_3 ron_qn ron_xn ron_1n ron_2n ron_3n
let ron_y = 0.01 / -i(vforce_s_ryp)
let ron_yn = 0.01 / -i(vforce_s_ryn)
let ron_x2 = 0.01 / -i(vforce_s_rx2p)
let ron_x2n = 0.01 / -i(vforce_s_rx2n)
wrdata switches2.txt ron_y ron_yn ron_x2 ron_x2n
ac lin 1 {F0:g} {F0:g}
let cap_vg1 = imag(-i(vc_vg1p)) / (2 * pi * {F0:g})
let cap_vg2 = imag(-i(vc_vg2p)) / (2 * pi * {F0:g})
wrdata switch_caps.txt cap_vg1 cap_vg2
.endc
.end
""")
    return deck_head("switch on-resistance and virtual-ground capacitance", environment) + "".join(lines)


def limiter_deck(environment, vdd, setting=1, drive=None):
    """One limiter side in its own test setting, fed from the bias output that feeds it in the macro.

    Without a drive, the DC I-V and the capacitance at VG; with drive = (amplitude, frequency,
    series resistance), the current into VG under a sine at OUT through that resistance.
    """
    qt, enable, current, spare = ("0", "en1 en1_b", "iref", "iref2") if setting == 1 \
        else ("vdd", "set2 set2_b", "iref2", "iref")
    if drive is None:
        low, high = vdd / 2 - 0.45, vdd / 2 + 0.45
        source = "vout out 0 {vdd/2}"
        control = f"""dc vout {low:.4f} {high:.4f} 1m
let current = -i(vout)
wrdata limiter_iv.txt current
op
ac lin 1 {F0:g} {F0:g}
let cap_vg = imag(-i(vvg)) / (2 * pi * {F0:g})
wrdata limiter_cap.txt cap_vg"""
    else:
        amplitude, frequency, series = drive
        source = (f"vout drive 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude:.4f} {frequency:.6g})\n"
                  f"rseries drive out {max(series, 1e-3):.6g}")
        control = f"""tran 1n {LAG_PERIODS / frequency:.6g} 0 1n
let current = i(vvg)
wrdata limiter_lag.txt current"""
    return deck_head(f"limiter in test setting {setting}", environment) + f"""
.param rsource=100

* SUPPLY AND CONTROLS, TEST MODE
vdd vdd 0 {{vdd}}
vpd pd_drive 0 0
vtest test_drive 0 {{vdd}}
rpd pd_drive pd 100
rtest test_drive test 100
xcontrol vdd 0 pd test 0 pd_i pd_b test_i test_b en en_b clk {qt} set2 set2_b cross cross_b en1 en1_b
+ jb_control
xbias vdd 0 pd_i pd_b ib1 ib2 vcm iref iref2 jb_bias
rib1 vdd ib1 10k
rib2 vdd ib2 10k
rspare vdd {spare} 10k

* OUT DRIVEN, VG AT VDD/2, THE OTHER SIDE AT REST
xlimiter vdd 0 out rest vg rest {enable} {current} jb_limiter
{source}
vvg vg 0 dc {{vdd/2}} ac 1
vrest rest 0 {{vdd/2}}

.control
set num_threads=1
{control}
.endc
.end
"""
