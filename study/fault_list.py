import re

OPEN_OHM = "1e12"
SHORT_OHM = "1"
VALUES = (0.8, 0.9, 1.1, 1.2)

# Elements that only the test settings use; a fault in one that fails a good filter is yield
# lost to the test circuitry.
TEST_ONLY = ("RY", "RX", "RX2", "RL", "SY", "SX", "SX2", "limiter 1", "limiter 2")

# P side of each string in the model, with {r} where its resistance goes
STRINGS = {
    "R1": ("r1", "I(inp, vg1p) <+ (1 - test_on) * V(inp, vg1p) / (r1 + rsw);",
           "I(inp, vg1p) <+ (1 - test_on) * V(inp, vg1p) / ({r} + rsw);"),
    "R2": ("r2", "I(outn, vg1p) <+ V(outn, vg1p) / (r2 + rsw);", "I(outn, vg1p) <+ V(outn, vg1p) / ({r} + rsw);"),
    "R3": ("r3", "I(out1p, vg2p) <+ V(out1p, vg2p) / (r3 + rsw);", "I(out1p, vg2p) <+ V(out1p, vg2p) / ({r} + rsw);"),
    "RQ": ("rq", "I(out1p, rqp) <+ V(out1p, rqp) / rq;", "I(out1p, rqp) <+ V(out1p, rqp) / {r};"),
    "RY": ("ry", "I(out1n, rqp) <+ gy * V(out1n, rqp);", "I(out1n, rqp) <+ setting_2 / ({r} + rsw_y) * V(out1n, rqp);"),
    "RX": ("rx", "I(out1n, vg1p) <+ gx * V(out1n, vg1p);",
           "I(out1n, vg1p) <+ setting_1 / ({r} + rsw_x) * V(out1n, vg1p);"),
    "RX2": ("rx2", "I(outn, vg2p) <+ gx2 * V(outn, vg2p);",
            "I(outn, vg2p) <+ setting_2 / ({r} + rsw_x2) * V(outn, vg2p);"),
    "RL": ("rl", "I(outp, limp) <+ V(outp, limp) / rl;", "I(outp, limp) <+ V(outp, limp) / {r};"),
}
CAPACITORS = {
    "C1": ("c1", "I(vg1p, out1p) <+ c1 * ddt(V(vg1p, out1p));"),
    "C2": ("c2", "I(vg2p, outp) <+ c2 * ddt(V(vg2p, outp));"),
}

# Switches, both sides at once as a stuck control would leave them: (line, stuck open, stuck closed)
SWITCHES = {
    "SQ": ("gq = (1 - setting_1) / rsw_q;", "gq = 0;", "gq = 1 / rsw_q;"),
    "SY": ("gy = setting_2 / (ry + rsw_y);", "gy = 0;", "gy = 1 / (ry + rsw_y);"),
    "SX": ("gx = setting_1 / (rx + rsw_x);", "gx = 0;", "gx = 1 / (rx + rsw_x);"),
    "SX2": ("gx2 = setting_2 / (rx2 + rsw_x2);", "gx2 = 0;", "gx2 = 1 / (rx2 + rsw_x2);"),
}
INPUT_SWITCH = ("I(inp, vg1p) <+ (1 - test_on) *", "I(inn, vg1n) <+ (1 - test_on) *")

# Limiters, one side: the pair open, or one device shorted from its drive to the virtual ground
LIMITERS = {
    "limiter 1": ("limit_p = setting_1 * limiter(", "I(out1p, vg1p) <+ 1e-5 * V(lag1p);",
                  "I(out1p, vg1p) <+ V(out1p, vg1p) / 1;"),
    "limiter 2": ("limit2_p = setting_2 * limiter(", "I(limp, vg2p) <+ 1e-5 * V(lag2p);",
                  "I(limp, vg2p) <+ V(limp, vg2p) / 1;"),
}


class FaultError(Exception):
    pass


def fault(name, element, kind, scale=None, edits=(), same_test=False):
    """One fault. same_test marks a fault that leaves both test settings' networks as they are."""
    return {"name": name, "element": element, "kind": kind, "test_only": element in TEST_ONLY,
            "scale": dict(scale or {}), "edits": tuple(edits), "same_test": same_test}


def percent(value):
    return f"{100 * (value - 1):+.0f} %"


def faults():
    """Every fault of the campaign: parameter scales on both sides, or edits of the model's text."""
    listed = []
    for element, (parameter, line, template) in STRINGS.items():
        listed.append(fault(f"{element.lower()}_open", element, "open, one side",
                            edits=[(line, template.format(r=OPEN_OHM))]))
        listed.append(fault(f"{element.lower()}_short", element, "short, one side",
                            edits=[(line, template.format(r=SHORT_OHM))]))
        listed += [fault(f"{element.lower()}_{round(100 * value)}", element, percent(value), {parameter: value})
                   for value in VALUES]
    for element, (parameter, line) in CAPACITORS.items():
        node, other = re.search(r"V\((\w+), (\w+)\)", line).groups()
        listed.append(fault(f"{element.lower()}_open", element, "open, one side",
                            edits=[(line, line.replace(f"{parameter} * ddt", "1e-18 * ddt"))]))
        listed.append(fault(f"{element.lower()}_short", element, "short, one side",
                            edits=[(line, f"I({node}, {other}) <+ V({node}, {other}) / {SHORT_OHM};")]))
        listed += [fault(f"{element.lower()}_{round(100 * value)}", element, percent(value), {parameter: value})
                   for value in VALUES]
    for element, (line, stuck_open, stuck_closed) in SWITCHES.items():
        listed.append(fault(f"{element.lower()}_open", element, "stuck open", edits=[(line, stuck_open)]))
        listed.append(fault(f"{element.lower()}_closed", element, "stuck closed", edits=[(line, stuck_closed)]))
    # S1 is open in both test settings of a good part, so stuck open it changes neither setting. The
    # model's runs start from the input held through R1 and cannot start without it, where noise
    # starts the silicon, so the campaign takes this fault's counts from the nominal run.
    listed.append(fault("s1_open", "S1", "stuck open",
                        edits=[(side, side.replace("(1 - test_on)", "0")) for side in INPUT_SWITCH], same_test=True))
    listed.append(fault("s1_closed", "S1", "stuck closed",
                        edits=[(side, side.replace("(1 - test_on)", "1")) for side in INPUT_SWITCH]))
    for element in ("R2", "R3"):
        line = STRINGS[element][1]
        listed.append(fault(f"s{element[1]}_open", f"S{element[1]}", "open, one side",
                            edits=[(line, line.replace("+ rsw)", f"+ {OPEN_OHM})"))]))
    for element, (line, anchor, short) in LIMITERS.items():
        number = element[-1]
        listed.append(fault(f"limiter{number}_open", element, "open, one side",
                            edits=[(line, line.replace("setting_1 *", "0 *").replace("setting_2 *", "0 *"))]))
        listed.append(fault(f"limiter{number}_short", element, "short, one side",
                            edits=[(anchor, f"{anchor}\n        {short}")]))
    for number in (1, 2):
        listed.append(fault(f"ota{number}_gain", f"OTA{number}", "DC gain -20 dB", {f"a0_{number}": 0.1}))
        listed.append(fault(f"ota{number}_gbw", f"OTA{number}", "GBW halved", {f"gbw_{number}": 0.5}))
    return listed


def inject(source, parameters, entry):
    """The model's text and parameters with one fault in them. Each edit must match exactly once."""
    text = source
    for old, new in entry["edits"]:
        count = text.count(old)
        if count != 1:
            raise FaultError(f"{entry['name']}: {old!r} found {count} times in the model")
        text = text.replace(old, new)
    values = dict(parameters)
    for name, factor in entry["scale"].items():
        if name not in values:
            raise FaultError(f"{entry['name']}: no parameter {name}")
        values[name] = values[name] * factor
    return text, values
