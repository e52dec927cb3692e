import os
import re
import subprocess
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT = PDK / "libs.tech" / "ngspice"
DEVICES = PDK / "libs.ref" / "sky130_fd_pr" / "spice"
VPP = re.compile(r"\bsky130_fd_pr__cap_vpp_\w+")
INCLUDE = re.compile(r"^\.include\s+\"?([^\s\"]+)", re.IGNORECASE | re.MULTILINE)
COMBINED = "/libs.tech/combined/"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
ERRORS = re.compile(r"^\s*error|could not find a valid modelname|unknown subckt", re.IGNORECASE | re.MULTILINE)


def binned_lines(process, res, cap):
    """The kit's binned model set at one corner, as its own library's section gives it."""
    rescap = KIT / "r+c" / f"res_{res or 'typical'}__cap_{cap or 'typical'}"
    files = [KIT / "corners" / f"{process}.spice", Path(f"{rescap}.spice"), Path(f"{rescap}__lin.spice"),
             KIT / "corners" / process / "specialized_cells.spice"]
    for path in files:
        if not path.is_file():
            raise SystemExit(f"error: the binned model set has no {path}")
    lines = [".param mc_mm_switch=0 mc_pr_switch=0"] + [f".include {path}" for path in files]
    # The project's p-well junction names the continuous set's capacitance parameters, which
    # are given here from the binned set's own multipliers of the same diode.
    lines += [".param sw_pw_dnw_cj = {3.8945e-4*sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult}",
              ".param sw_func_pw_dnw_cj = {sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult}"]
    # The continuous set wraps the deep n-well diode in a subcircuit of its own name, which
    # ps_analog instantiates, and the binned set gives only the diode model of that name.
    lines += [".subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c area=1 perim=1",
              "d1 a c sky130_fd_pr__model__parasitic__diode_ps2dn area={area} pj={perim}",
              ".ends"]
    return lines


def vpp_lines(texts):
    """The binned set's library leaves out the VPP capacitors' subcircuits, which the
    continuous one carries, so each that the deck names is included from the kit's devices."""
    names = sorted({name for text in texts for name in VPP.findall(text) if not name.endswith("__cor")})
    lines = []
    for name in names:
        path = DEVICES / f"{name}.model.spice"
        if not path.is_file():
            raise SystemExit(f"error: the kit has no {path}")
        lines.append(f".include {path}")
    return lines


def swap_models(header, replacement):
    """The header with its continuous model lines replaced by the given ones."""
    lines = header.splitlines()
    places = [index for index, line in enumerate(lines) if COMBINED in line]
    if not places:
        raise SystemExit("error: the header names no continuous model set to replace")
    kept = [line for index, line in enumerate(lines) if index not in places]
    return "\n".join(kept[:places[0]] + replacement + kept[places[0]:]) + "\n"


def main(arguments):
    """Run the deck with the binned set; with --print, echo the figures that its own print gives."""
    echo = arguments[0] == "--print"
    deck_path = arguments[-1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    title, body = Path(deck_path).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(Path.cwd()))
    texts = [body, netlist.read_text()] + [Path(name).read_text() for name in INCLUDE.findall(body)]
    models = binned_lines(os.environ["SIGNOFF_PROCESS"], os.environ.get("SIGNOFF_RES", ""),
                          os.environ.get("SIGNOFF_CAP", "")) + vpp_lines(texts)
    header = swap_models(Path(os.environ["SIGNOFF_HEADER"]).read_text(), models)
    deck = folder / "binned.sp"
    deck.write_text(f"{title}\n{header}.include {netlist}\n{body}")

    # SIMULATION
    with open(folder / "binned.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "binned.log").read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        print(f"error: ngspice on {deck}: {reason}", file=sys.stderr)
        return 1
    if echo:
        figures = PRINTED.findall(text)
        if not figures:
            print(f"error: ngspice on {deck} printed no figure", file=sys.stderr)
            return 1
        for name, value in figures:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
