"""Loop gain of the bor33 core loop on SG13G2 by Middlebrook's double injection at the gate of a1_second.

Every path of the core loop closes through that gate, so one break sees the whole loop. One copy of the block
takes a voltage in series with the gate and another a current into O1, and both keep their closed-loop
operating point. Each run folder gets a .spiceinit that loads the kit's OSDI models.
"""
import argparse
import os
import pathlib
import re
import subprocess

import numpy as np

from mound.sizing import ngspice

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 27),
    "ss_cold": ("ss", "wcs", "wcs", "wcs", "ss", -40),
    "ff_hot": ("ff", "bcs", "bcs", "bcs", "ff", 125),
}
OPTIONS = "abstol=1e-14 chgtol=1e-16 trtol=1"


def broken(netlist, name, probe):
    """The top cell of the netlist as NAME, with a1_second's gate on O1B and the probe lines added."""
    lines, inside = [], False
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt bor33 "):
            inside = True
            lines.append(line.replace("bor33", name, 1))
        elif inside and line.lower().startswith(".ends"):
            lines.extend(probe)
            lines.append(f".ends {name}")
            inside = False
        elif inside and line.startswith("xa1_second"):
            pins = line.split()
            pins[2] = "O1B"
            lines.append(" ".join(pins))
        elif inside:
            lines.append(line)
    return "\n".join(lines)


def deck(netlist, corner, temperature, analysis):
    mos, res, cap, hbt, dio, _ = CORNERS[corner]
    body = re.sub(r"(?ms)^\.subckt bor33 .*?^\.ends bor33\s*$", "", netlist)
    return "\n".join([
        f"bor33 loop gain at {corner}, {temperature} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".option {OPTIONS}",
        ".option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4",
        f".temp {temperature}",
        body,
        broken(netlist, "bor33_vinj", ["vinj O1B O1 dc 0 ac 1"]),
        broken(netlist, "bor33_iinj", ["vmeas O1B O1 dc 0", "iinj 0 O1 dc 0 ac 1"]),
        "xv vv 0 rv bor33_vinj",
        "xi vi 0 ri bor33_iinj",
        "vv vv 0 3.3",
        "vi vi 0 3.3",
        *analysis,
        ".end",
        ""])


# the plain operating point does not converge on this kit's models, so it is taken from a transient power-up; where
# that power-up stops on a time step too small (seen at ff and 125 C), a slower one with a longer step is tried
POWER_UPS = ["optran 0 0 0 0.5u 400u 10u", "optran 0 0 0 1u 800u 20u"]


def loop(power_up):
    return [".control", power_up, "op", "print v(xv.vref) v(xi.vref) v(xv.o1) v(xv.pg) v(xv.t)",
            "ac dec 40 1 100meg", "wrdata loop.txt v(xv.o1) v(xv.o1b) i(v.xi.vmeas)", ".endc"]


def margins(path):
    data = np.loadtxt(path)
    frequency = data[:, 0]
    o1 = data[:, 1] + 1j * data[:, 2]
    o1b = data[:, 4] + 1j * data[:, 5]
    into_gate = -(data[:, 7] + 1j * data[:, 8])
    voltage_ratio = -o1 / o1b
    current_ratio = 1 / into_gate - 1
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    magnitude = 20 * np.log10(abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(crossing) and magnitude[0] < 0:
        # the loop has no gain left, as when A1's pair is pushed out of saturation; no margin to give
        return {"dc_gain_db": magnitude[0], "dc_phase": phase[0], "unity_hz": None, "phase_margin": None}
    if not len(crossing):
        raise ValueError(f"the loop gain in {path} never falls through 0 dB")
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop gain in {path} starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")
    result = {"dc_gain_db": magnitude[0], "dc_phase": phase[0]}
    k = crossing[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    result["unity_hz"] = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))
    result["phase_margin"] = 180 + phase[k] + share * (phase[k + 1] - phase[k])
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="build/sg13g2/netlist/bor33.spice")
    parser.add_argument("--out", default="build/studies/bor33_loop")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    netlist = pathlib.Path(args.netlist).read_text()
    for corner in args.corners:
        temperature = CORNERS[corner][5]
        folder = pathlib.Path(args.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(ngspice.SPICEINIT["sg13g2"]).format(root=ngspice.pdk_root()) + "\n")
        for power_up in POWER_UPS:
            (folder / "run.sp").write_text(deck(netlist, corner, temperature, loop(power_up)))
            run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
            (folder / "run.log").write_text(run.stdout + run.stderr)
            if run.returncode == 0:
                break
        else:
            raise RuntimeError(f"ngspice failed in {folder} with every power-up")
        result = margins(folder / "loop.txt")
        print(corner, temperature, " ".join(f"{key}={value:.4g}" if value is not None else f"{key}=none"
                                            for key, value in result.items()))


if __name__ == "__main__":
    main()
