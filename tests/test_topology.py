"""Topology of the DP2L ORs against the DP2L study."""
from pathlib import Path

import numpy as np
import pytest

from helpers import EDGE_S, HOLD_S, LEAD_S, PRECHARGE_S, STEP_S, VDD, pwl
from tech.rules import kit_file
from uf import bench

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["A", "A_N", "B", "B_N", "Q", "Q_N", "VDD", "VSS"]
# ngspice's own tolerances, stated in the deck; the 1 ps step limit sets the accuracy
SETTINGS = bench.Settings(step_s=STEP_S)

# worked examples, entered in this order
STATES = {
    "a=b=1": {"rails": {"A": 1, "A_N": 0, "B": 1, "B_N": 0}, "Q": 1},
    "a=b=0": {"rails": {"A": 0, "A_N": 1, "B": 0, "B_N": 1}, "Q": 0},
}
# The OR half of each cell with the devices that "Improved Design of Constant Power Consumption
# Circuit Based on Differential Pass-transistor Precharge Logic" names conducting and off in its
# worked examples (section 3 for the published cell, section 4 for the improved one), and the
# devices that doc/topology.md predicts to carry charge.
CELLS = {
    "uf_dp2lp_or2_1": {
        "or_half": [f"N{k}" for k in range(1, 7)] + [f"P{k}" for k in range(1, 7)],
        "a=b=1": {"text_on": ["N2", "N5", "P2", "P6"], "text_off": ["P1", "P5"],
                  "predicted": ["N2", "N4", "N5", "P2", "P4", "P6"]},
        "a=b=0": {"text_on": ["N3", "N6", "P3", "P5"], "text_off": [],
                  "predicted": ["N1"]},
    },
    "uf_dp2li_or2_1": {
        "or_half": [f"N{k}" for k in range(1, 7)] + [f"P{k}" for k in range(1, 13)],
        "a=b=1": {"text_on": ["N2", "N5", "P3", "P11"], "text_off": [],
                  "predicted": ["N2", "N4", "N5", "P2", "P6", "P10"]},
        "a=b=0": {"text_on": ["N3", "N6", "P5", "P9"], "text_off": [],
                  "predicted": ["N1", "P8"]},
    },
}
INVERTER = ["INV_P", "INV_N"]
# A device carries when its drain passes more than this many times the charge that the drain of
# an off device of the cell's size passes over one full swing. The rest allows for gate edges
# and for the channel charge a stack partner dumps as it turns off, which are about as large.
CARRY_FACTOR = 2.0


def read_devices(text):
    """Subckt ports and devices (name, [d, g, s, b], model, parameters) of a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words[0][0] in "xX":
            devices.append((words[0][1:], words[1:5], words[5], " ".join(words[6:])))
    return ports, devices


def probe_netlist(devices):
    """The cell's devices at top level, each drain behind a 0 V source named Vd_<device>."""
    lines = []
    for name, (drain, gate, source, bulk), model, parameters in devices:
        lines.append(f"Vd_{name} {drain} {drain}__{name} 0")
        lines.append(f"x{name} {drain}__{name} {gate} {source} {bulk} {model} {parameters}")
    return "\n".join(lines) + "\n"


def schedule():
    """Evaluation windows (start, end) and rail waveforms: precharge, a=b=1, precharge, a=b=0."""
    windows, rails = {}, {rail: [(0.0, 0.0)] for rail in ("A", "A_N", "B", "B_N")}
    start = PRECHARGE_S
    for state, spec in STATES.items():
        end = start + LEAD_S + EDGE_S + HOLD_S
        windows[state] = (start, end)
        for rail, value in spec["rails"].items():
            if value:
                rise = start if rail.startswith("B") else start + LEAD_S
                rails[rail] += [(rise, 0.0), (rise + EDGE_S, VDD), (end, VDD), (end + EDGE_S, 0.0)]
        start = end + EDGE_S + PRECHARGE_S
    return windows, rails, start


def deck(cell, devices, windows, rails, stop):
    """Testbench: ideal rails, kit inverters on Q and Q_N, reference drains of each device kind."""
    nets = sorted({net for _, terminals, _, _ in devices for net in terminals} - {"VSS"})
    probes = [f"i(vd_{name.lower()})" for name, _, _, _ in devices]
    sizes = {model: parameters for _, _, model, parameters in devices}
    first = min(start for start, _ in windows.values())
    swing = pwl([(0.0, VDD), (first, VDD), (first + EDGE_S, 0.0)])
    lines = [
        f"* topology of {cell}",
        f"* tolerances: {SETTINGS.text()}",
        SETTINGS.options(),
        f".lib {kit_file('libs.tech/ngspice/models/cornerMOSlv.lib')} mos_tt",
        ".temp 25",
        f".include {kit_file('libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')}",
        ".include probe.spice",
        f"Vvdd VDD 0 {VDD}",
        "Vvss VSS 0 0",
        *(f"V{rail} {rail} 0 {pwl(points)}" for rail, points in rails.items()),
        "xload_q q_load Q VDD VSS sg13g2_inv_1",
        "xload_q_n q_n_load Q_N VDD VSS sg13g2_inv_1",
        f"Vref_n ref_n 0 {swing}",
        f"xref_n ref_n VSS VSS VSS sg13_lv_nmos {sizes['sg13_lv_nmos']}",
        f"Vref_p ref_p 0 {swing}",
        f"xref_p ref_p VDD VDD VDD sg13_lv_pmos {sizes['sg13_lv_pmos']}",
        ".control",
        f"tran {STEP_S:.1e} {stop:.4e} 0 {STEP_S:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join([f"v({net.lower()})" for net in nets] + probes
                                       + ["i(vref_n)", "i(vref_p)"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charge(time, current, window):
    start, end = window
    inside = (time >= start) & (time <= end)
    return float(np.trapezoid(np.abs(current[inside]), time[inside]))


def at(time, wave, moment):
    return float(np.interp(moment, time, wave))


@pytest.fixture(scope="module", params=list(CELLS))
def run(request, tmp_path_factory):
    cell = request.param
    netlist = ROOT / "spice" / f"{cell}.spice"
    folder = tmp_path_factory.mktemp(cell)
    ports, devices = read_devices(netlist.read_text())
    assert ports == PORTS, f"{netlist} has ports {ports}"
    sizes = {(model, parameters) for _, _, model, parameters in devices}
    assert len(sizes) == 2, f"{netlist} has more than one size a device kind: {sizes}"

    # write the probe copy and the testbench
    windows, rails, stop = schedule()
    (folder / "probe.spice").write_text(probe_netlist(devices))

    # simulate both states in one run
    print(f"\nsimulating {cell} at tt, 25 C, {VDD} V in {folder}")
    bench.simulate(folder, deck(cell, devices, windows, rails, stop), "deck.cir")

    # read the waves
    waves = folder / "waves.txt"
    names = waves.read_text().splitlines()[0].split()
    table = np.loadtxt(waves, skiprows=1)
    columns = {name: table[:, k] for k, name in enumerate(names)}
    missing = [f"i(vd_{name.lower()})" for name, _, _, _ in devices
               if f"i(vd_{name.lower()})" not in columns]
    assert not missing, f"no wave for {missing}"
    inner = sorted({net for _, terminals, _, _ in devices for net in terminals} - set(PORTS))
    return {"cell": cell, "spec": CELLS[cell], "inner": inner,
            "devices": {name: terminals for name, terminals, _, _ in devices},
            "kind": {name: model for name, _, model, _ in devices},
            "windows": windows, "time": columns["time"], "columns": columns}


def voltage(run, net, moment):
    return at(run["time"], run["columns"][f"v({net.lower()})"], moment)


def gate_on(run, device, moment):
    level = voltage(run, run["devices"][device][1], moment)
    return level > VDD / 2 if run["kind"][device] == "sg13_lv_nmos" else level < VDD / 2


def threshold(run):
    """CARRY_FACTOR times the larger reference drain charge over its full swing."""
    start, _ = run["windows"]["a=b=1"]
    window = (start - EDGE_S, start + 2 * EDGE_S)
    reference = max(charge(run["time"], run["columns"][f"i(vref_{kind})"], window)
                    for kind in ("n", "p"))
    return reference, CARRY_FACTOR * reference


@pytest.mark.parametrize("state", STATES)
def test_entered_from_precharge(run, state):
    start, end = run["windows"][state]
    inner = run["inner"]
    before = {net: voltage(run, net, start) for net in inner + ["Q", "Q_N"]}
    after = {net: voltage(run, net, end) for net in inner + ["Q", "Q_N"]}
    print(f"\n{run['cell']} {state}: start " + ", ".join(f"{net} {v:.3f}" for net, v in before.items()) + " V")
    print(f"{run['cell']} {state}: end " + ", ".join(f"{net} {v:.3f}" for net, v in after.items()) + " V")
    assert all(before[net] > 0.95 * VDD for net in inner)
    assert before["Q"] < 0.05 * VDD and before["Q_N"] < 0.05 * VDD
    q = STATES[state]["Q"]
    assert abs(after["Q"] - q * VDD) < 0.05 * VDD
    assert abs(after["Q_N"] - (1 - q) * VDD) < 0.05 * VDD


@pytest.mark.parametrize("state", STATES)
def test_gate_on_reading(run, state):
    spec = run["spec"][state]
    _, end = run["windows"][state]
    on = [device for device in run["spec"]["or_half"] + INVERTER if gate_on(run, device, end)]
    print(f"\n{run['cell']} {state}: text on {', '.join(spec['text_on'])}; text off "
          f"{', '.join(spec['text_off']) or 'none'}; gate-on {', '.join(on)}")
    assert [device for device in spec["text_on"] if device not in on] == []
    assert [device for device in spec["text_off"] if device in on] == []


@pytest.mark.parametrize("state", STATES)
def test_charge_carried_reading(run, state):
    spec = run["spec"][state]
    or_half = run["spec"]["or_half"]
    window = run["windows"][state]
    reference, limit = threshold(run)
    charges = {device: charge(run["time"], run["columns"][f"i(vd_{device.lower()})"], window)
               for device in or_half + INVERTER}
    carrying = [device for device in or_half if charges[device] > limit]

    # print text, prediction and simulation side by side
    print(f"\n{run['cell']} {state}: evaluation {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns; "
          f"reference drain charge {reference * 1e15:.3f} fC, threshold {limit * 1e15:.3f} fC")
    print(f"{'device':8}{'text':10}{'predicted':11}{'simulated':11}{'charge fC':>10}")
    for device in or_half + INVERTER:
        text = ("on" if device in spec["text_on"] else
                "off" if device in spec["text_off"] else "-")
        if device in INVERTER:
            predicted = simulated = "aside"
        else:
            predicted = "carries" if device in spec["predicted"] else "-"
            simulated = "carries" if device in carrying else "-"
        print(f"{device:8}{text:10}{predicted:11}{simulated:11}{charges[device] * 1e15:10.3f}")
    print(f"text {', '.join(spec['text_on'])}; predicted {', '.join(spec['predicted'])}; "
          f"simulated {', '.join(carrying) or 'none'}")

    assert carrying == spec["predicted"]
