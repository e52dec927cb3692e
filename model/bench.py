import os
import re
import subprocess
import sys
from pathlib import Path

from measure.raw import RawError, read
from measure.waveform import MeasureError

from . import decks, fit, schedule

OSDI = Path("build/models/plate_swing.osdi")
CONSTANTS_FILE = "constants.txt"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I)

# Printed units of the fitted constants, by name prefix
UNITS = (("td_", 1e9, "ns"), ("cg_", 1e12, "pf"), ("cgd_", 1e12, "pf"), ("cch_", 1e12, "pf"), ("r_bleed", 1e-3, "kohm"), ("r_", 1, "ohm"),
         ("k_", 1, "a_v2"), ("vt_", 1, "v"), ("vk_", 1, "v"), ("theta_", 1, "per_v"), ("gamma_", 1, "v_v"), ("q_", 1e12, "pc"),
         ("i_", 1e6, "ua"), ("c_", 1e12, "pf"))


class SimulationError(Exception):
    pass


def corner():
    """Corner parameters from signoff's environment."""
    names = ("vdd", "v9", "d7", "d4", "v5", "v2")
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in names}
    except (KeyError, ValueError) as error:
        raise SimulationError(f"corner parameter missing or garbled: {error}") from None


def simulate(folder, name, deck):
    """Run one deck in the run folder, return its log; a failed run raises."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(problems[:5]))
    return log


def printed(name, value):
    for prefix, scale, unit in UNITS:
        if name.startswith(prefix):
            return f"{name}_{unit}", value * scale
    return name, value


def fitted(folder, header, netlist, root, parameters):
    """The model's constants at this corner, from the block runs alone."""
    table = fit.values(simulate(folder, "switches", decks.switches(header, netlist)))
    constants, information = fit.switch_constants(table)
    information.update(fit.on_resistances(table))

    simulate(folder, "shifters", decks.shifters(header, netlist, root))
    shifters, timing = fit.shifter_constants(read(folder / "shifters.raw"), parameters, constants)
    constants.update(shifters)
    information.update(timing)

    analog = (root / "spice" / "ps_analog.spice").read_text()
    units = {kind: fit.need(table, f"c_{name}") for kind, name in
             (("mim", "unit"), ("vpp", "vpp_unit"), ("mos", "mos_unit"))}
    constants.update(fit.decoupling(analog, units))
    return constants, information


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: {error} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        parameters = corner()
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI} is not built")
        netlist.read_text()
        constants, information = fitted(folder, header, netlist, root, parameters)
        (folder / CONSTANTS_FILE).write_text("".join(f"{name} = {value:.6g}\n" for name, value in constants.items()))

        # TRANSISTOR BURST
        simulate(folder, "transistors", decks.transistor_burst(header, netlist, root, parameters["vdd"]))
        levels = {"a": (parameters["v9"] - parameters["d7"], parameters["v9"]), "b": (0.0, parameters["v2"])}
        edges = schedule.edges(decks.START_S)
        transistors = fit.slews(read(folder / "transistors.raw"), edges, levels)

        # MODEL BURST
        commands = schedule.commands(decks.START_S, parameters["vdd"], levels=True)
        simulate(folder, "model", decks.model_burst(root / OSDI, root, parameters, constants, commands, decks.stop_s()))
        model = fit.slews(read(folder / "model.raw"), edges, levels)
        errors, worst = fit.errors(model, transistors)
    except (SimulationError, RawError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"slew_error_pct = {worst:.4g}")
    print(f"model_slew_min_vns = {min(model.values()):.4g}")
    for name, value in errors.items():
        print(f"error_{name}_pct = {value:.4g}")
    for name in errors:
        print(f"transistors_{name}_vns = {transistors[name]:.4g}")
        print(f"model_{name}_vns = {model[name]:.4g}")
    for name, value in information.items():
        if name.startswith(("delay_", "edge_")):
            print(f"{name}_ns = {value * 1e9:.4g}")
        elif name.startswith("charge_"):
            print(f"gate_{name}_pc = {value * 1e12:.4g}")
        elif name.startswith("channel_misfit_"):
            print(f"{name}_pct = {value:.3g}")
        elif name.startswith("r_on_"):
            print(f"{name}_ohm = {value:.4g}")
        else:
            print(f"{name} = {value:.4g}")
    for name, value in constants.items():
        label, scaled = printed(name, value)
        print(f"{label} = {scaled:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
