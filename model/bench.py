"""Command bench of the model: block runs at signoff's corner, the model's zap, and the transistor zap."""

import json
import math
import os
import re
import sys
from pathlib import Path

from model import equations, spice
from model.equations import ModelError, Source

# window bench's supply
# The release follows a 10 ns edge to vdd through 100 Ohm, as in the window bench.
WINDOW_SUPPLY_OHM = 100.0

# window bench's release level, as a share of vdd
RELEASED_SHARE = 0.9

# threshold sweeps of INV1's NMOS and INV3's PMOS
LINEAR_DRAIN_V = 0.05
GATE_STEP_V = 0.01


def setting(name):
    """One of the values that signoff gives a command bench."""
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model bench through signoff")
    return value


def hbm_source(charge_v):
    """The HBM source's capacitor, inductor and resistor, read from the committed source subcircuit."""
    path = spice.BENCHES / "hbm_source.inc"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    elements = {}
    for line in spice.subcircuit(path.read_text(), "hbm_source"):
        words = line.split()
        if words[0][0].lower() in "clr" and len(words) >= 4:
            if words[0][0].lower() in elements:
                raise ModelError(f"{path}: more than one element of kind {words[0][0]}")
            elements[words[0][0].lower()] = spice.spice_number(words[3])
    if set(elements) != set("clr"):
        raise ModelError(f"{path}: the source has no capacitor, inductor and resistor")
    return Source(capacitance=elements["c"], inductance=elements["l"], resistance=elements["r"], charge_v=charge_v)


def charge_voltage():
    """The zap level: signoff's zap_v where a run sets it, else the hbm bench's own."""
    if os.environ.get("SIGNOFF_ZAP_V"):
        return spice.spice_number(os.environ["SIGNOFF_ZAP_V"])
    match = re.search(r"(?im)^\s*\.param\s+zap_v\s*=\s*(\S+)", (spice.BENCHES / "hbm.sp").read_text())
    if not match:
        raise ModelError("benches/hbm.sp has no .param zap_v line")
    return spice.spice_number(match[1])


def threshold_deck(netlist, header, vdd):
    """A deck that sweeps the gate of INV1's NMOS, the driver's NMOS on DET, at a small drain voltage."""
    devices = spice.gate_devices(Path(netlist).read_text(), "patch_driver", "sg13_hv_nmos", "DET")
    if not devices:
        raise ModelError("the netlist's patch_driver has no sg13_hv_nmos with its gate on DET")
    # An extraction may write a part with its drain and source exchanged.
    terminals = {(frozenset((drain.lower(), source.lower())), bulk.lower()) for drain, source, bulk, _ in devices}
    if len(terminals) != 1:
        raise ModelError("the driver's NMOS on DET are not one device in parallel parts")
    (ends, bulk), = terminals
    if "vss" not in ends or len(ends) != 2 or bulk != "vss":
        raise ModelError(f"the driver's NMOS on DET runs between {' and '.join(sorted(ends))} with its bulk on {bulk}, "
                         "not from VSS with its bulk on VSS")

    parts = [f"XINV1_{index} DRAIN GATE 0 0 sg13_hv_nmos {parameters}" for index, (_, _, _, parameters) in enumerate(devices)]
    return sweep_deck("PATCH model: INV1's NMOS in its linear region", header, parts,
                      [f"VDRAIN DRAIN 0 {LINEAR_DRAIN_V}", "VGATE GATE 0 0"], vdd, [], "v(gate)")


def sweep_deck(title, header, parts, sources, vdd, lets, gate_vector):
    """A DC sweep of VGATE from 0 V to vdd that writes the gate drive and the drain current of the parts."""
    lines = [title, f".include {header}"] + parts + sources
    lines += [".control", f"dc vgate 0 {vdd} {GATE_STEP_V}",
              "set wr_singlescale", "set wr_vecnames",
              "let drain_a = -i(vdrain)"] + lets + [f"wrdata threshold.txt {gate_vector} drain_a",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter3_threshold_deck(netlist, header, vdd):
    """A deck that sweeps the gate of INV3's PMOS, the driver's PMOS from VDD to GATE on N2, at a small drain voltage."""
    devices = [device for device in spice.gate_devices(Path(netlist).read_text(), "patch_driver", "sg13_hv_pmos", "N2")
               if {device[0].lower(), device[1].lower()} == {"gate", "vdd"}]
    if not devices:
        raise ModelError("the netlist's patch_driver has no sg13_hv_pmos from VDD to GATE with its gate on N2")
    bulks = {bulk.upper() for _, _, bulk, _ in devices}
    if bulks != {"VDD"}:
        raise ModelError(f"INV3's PMOS has its bulk on {' and '.join(sorted(bulks))}, not on VDD")

    # Source and bulk sit at 0 V, with the gate and the drain below them.
    parts = [f"XINV3_{index} DRAIN GATE 0 0 sg13_hv_pmos {parameters}" for index, (_, _, _, parameters) in enumerate(devices)]
    return sweep_deck("PATCH model: INV3's PMOS in its linear region", header, parts,
                      [f"VDRAIN 0 DRAIN {LINEAR_DRAIN_V}", "VGATE 0 GATE 0"], vdd,
                      ["let source_gate_v = -v(gate)"], "source_gate_v")


def net_parts(netlist, model, nodes, bulk=None):
    """Parts of one of the driver's two-ended kit devices, as (ends, parameters), with the deck's nodes for its ends.

    nodes maps the two nets that the device joins, in lower case and in either order, to the
    deck's nodes. A part's bulk, where the device has one, must be the given net.
    """
    between = " and ".join(sorted(name.upper() for name in nodes))
    parts = []
    for terminals, parameters in spice.instances(Path(netlist).read_text(), "patch_driver", model):
        if {name.lower() for name in terminals[:2]} != set(nodes):
            continue
        if len(terminals) != (2 if bulk is None else 3):
            raise ModelError(f"the driver's {model} between {between} has {len(terminals)} terminals")
        if bulk is not None and terminals[2].lower() != bulk:
            raise ModelError(f"the driver's {model} between {between} has its bulk on {terminals[2]}, not on {bulk.upper()}")
        parts.append(([nodes[name.lower()] for name in terminals[:2]], parameters))
    if not parts:
        raise ModelError(f"the netlist's patch_driver has no {model} between {between}")
    return parts


def inverter2_deck(netlist, header, vdd):
    """A deck of INV2's pull-up and load on N2, as the detector's bench takes its R and C."""
    resistor = net_parts(netlist, "rhigh", {"vdd": "RAIL_RES", "n2": "N2_RES"}, bulk="vss")
    capacitor = net_parts(netlist, "cap_cmim", {"n2": "NODE", "vss": "0"})

    lines = ["PATCH model: INV2's pull-up and load on N2", f".include {header}"]

    # resistance
    # the rail at vdd and N2 held at 0 V, as in the detector's bench
    lines += [f"XR2_{index} {' '.join(nodes)} 0 rhigh {parameters}" for index, (nodes, parameters) in enumerate(resistor)]
    lines += [f"VRAIL_RES RAIL_RES 0 {vdd}", "VN2_RES N2_RES 0 0"]

    # capacitance
    # N2 and the rail ramped together, so the resistor carries no current
    lines += [f"XR2_CAP_{index} NODE NODE 0 rhigh {parameters}" for index, (_, parameters) in enumerate(resistor)]
    lines += [f"XC2_{index} {' '.join(nodes)} cap_cmim {parameters}" for index, (nodes, parameters) in enumerate(capacitor)]
    lines += [f"VNODE NODE 0 pwl(0 0 1u {vdd})"]

    lines += [".save v(rail_res) v(node) i(vn2_res) i(vnode)",
              ".control", "tran 2n 1u",
              "meas tran rail_v avg v(rail_res) from=0.5u to=1u",
              "meas tran resistor_a avg i(vn2_res) from=0.5u to=1u",
              "meas tran node_start_v find v(node) at=0.5u",
              "meas tran node_end_v find v(node) at=1u",
              "meas tran ramp_a avg i(vnode) from=0.5u to=1u",
              "let pull_up_kohm = rail_v / resistor_a / 1e3",
              "let load_pf = -ramp_a * 0.5u / (node_end_v - node_start_v) * 1e12",
              'echo "pull_up_kohm = $&pull_up_kohm"',
              'echo "load_pf = $&load_pf"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swept_threshold(deck, folder, name, gate_vector):
    """Run one of the threshold decks in its own folder and extrapolate its device's threshold."""
    spice.run(deck, folder, name)
    gate_v, drain_a = spice.columns(Path(folder) / name / "threshold.txt", [gate_vector, "drain_a"])
    return equations.extrapolated_threshold(gate_v, drain_a, LINEAR_DRAIN_V)


def block_runs(folder, header, netlist, vdd, charge_v):
    """Every simulated quantity that the model needs, and the transistor zap, at this corner."""
    found = {}

    # rail capacitance of the unpowered clamp
    log = spice.run(spice.deck_from_bench(spice.BENCHES / "model_rail.sp", header, netlist), folder, "rail")
    found |= spice.figures(log, ["rail_pf"], "rail")

    # detector R and C
    log = spice.run(spice.deck_from_bench(spice.BENCHES / "model_detector.sp", header, netlist), folder, "detector")
    found |= spice.figures(log, ["detector_kohm", "detector_pf"], "detector")

    # INV1's NMOS threshold
    found["inv1_threshold_v"] = swept_threshold(threshold_deck(netlist, header, vdd), folder, "threshold", "v(gate)")

    # INV2's pull-up and load
    log = spice.run(inverter2_deck(netlist, header, vdd), folder, "inverter2")
    found |= spice.figures(log, ["pull_up_kohm", "load_pf"], "inverter2")

    # INV3's PMOS threshold
    found["inv3_threshold_v"] = swept_threshold(inverter3_threshold_deck(netlist, header, vdd), folder, "inverter3",
                                                "source_gate_v")

    # shunt I-V and leakage
    log = spice.run(spice.deck_from_bench(spice.BENCHES / "shunt_iv.sp", header, netlist), folder, "shunt_iv")
    found |= spice.figures(log, ["leak_na"], "shunt_iv")
    found["shunt_v"], found["shunt_a"] = spice.columns(Path(folder) / "shunt_iv" / "shunt_iv.txt", ["v(rail_on)", "ion"])

    # whole clamp's reverse I-V, for the negative zap
    spice.run(spice.deck_from_bench(spice.BENCHES / "model_reverse.sp", header, netlist), folder, "reverse")
    found["reverse_v"], found["reverse_a"] = spice.columns(Path(folder) / "reverse" / "reverse_iv.txt",
                                                           ["reverse_v", "reverse_a"])

    # transistor zap and GATE's coupling ratio
    parameters = {"zap_v": f"{charge_v:g}"} if os.environ.get("SIGNOFF_ZAP_V") else None
    log = spice.run(spice.deck_from_bench(spice.BENCHES / "hbm.sp", header, netlist, parameters), folder, "hbm")
    found |= spice.figures(log, ["peak_rail_v", "gate_ratio_1ns"], "hbm")
    return found


def model_figures(found, vdd, source):
    """The model's figures from the block results."""
    shunt = equations.shunt_curve(found["shunt_v"], found["shunt_a"])
    reverse = equations.shunt_curve(found["reverse_v"], found["reverse_a"])
    rail_capacitance = found["rail_pf"] * 1e-12
    time, rail = equations.zap(source, rail_capacitance, shunt, found["gate_ratio_1ns"])
    model_peak = equations.peak(rail)
    transistor_peak = found["peak_rail_v"]

    held = equations.held_rail(shunt, vdd, WINDOW_SUPPLY_OHM)
    hold = equations.hold_time(found["detector_kohm"] * 1e3, found["detector_pf"] * 1e-12,
                               found["inv1_threshold_v"], held)
    recovery = equations.recovery_time(found["pull_up_kohm"] * 1e3, found["load_pf"] * 1e-12,
                                       found["inv3_threshold_v"], held, RELEASED_SHARE * vdd)
    release = equations.release_time(hold, recovery)
    leakage = found["leak_na"] * 1e-9

    return {
        "model_peak_v": model_peak,
        "transistor_peak_v": transistor_peak,
        "error_pct": abs(model_peak - transistor_peak) / transistor_peak * 100,
        "model_peak_ns": float(time[rail.argmax()]) * 1e9,
        "shunt_on_ohm": shunt.on_ohm,
        "shunt_top_a": float(shunt.current[-1]),
        "reverse_on_ohm": reverse.on_ohm,
        "rail_pf": found["rail_pf"],
        "gate_ratio_1ns": found["gate_ratio_1ns"],
        "detector_kohm": found["detector_kohm"],
        "detector_pf": found["detector_pf"],
        "detector_rc_us": found["detector_kohm"] * found["detector_pf"] * 1e-3,
        "inv1_threshold_v": found["inv1_threshold_v"],
        "inv2_pull_up_kohm": found["pull_up_kohm"],
        "inv2_load_pf": found["load_pf"],
        "inv2_rc_us": found["pull_up_kohm"] * found["load_pf"] * 1e-3,
        "inv3_threshold_v": found["inv3_threshold_v"],
        "model_held_rail_v": held,
        "model_hold_us": hold * 1e6,
        "model_recovery_us": recovery * 1e6,
        "model_release_us": release * 1e6,
        "model_standby_na": found["leak_na"],
        "model_standby_nw": equations.standby_power(vdd, leakage) * 1e9,
    }


def parameters_file(found, vdd, source):
    """What the sweep needs to integrate the model at other zap levels."""
    return {"vdd": vdd, "source": {"capacitance": source.capacitance, "inductance": source.inductance,
                                   "resistance": source.resistance, "charge_v": source.charge_v},
            "rail_pf": found["rail_pf"], "gate_ratio_1ns": found["gate_ratio_1ns"],
            "shunt_v": list(found["shunt_v"]), "shunt_a": list(found["shunt_a"]),
            "reverse_v": list(found["reverse_v"]), "reverse_a": list(found["reverse_a"]),
            "transistor_peak_v": found["peak_rail_v"]}


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
        vdd = spice.spice_number(setting("SIGNOFF_VDD"))
        if not header.is_file() or not netlist.is_file():
            raise ModelError(f"the header {header} or the netlist {netlist} does not exist")
        source = hbm_source(charge_voltage())

        found = block_runs(folder, header, netlist, vdd, source.charge_v)
        results = model_figures(found, vdd, source)
        (folder / "model_parameters.json").write_text(json.dumps(parameters_file(found, vdd, source)) + "\n")
    except ModelError as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
