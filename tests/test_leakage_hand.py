import math
import re
import tomllib
from pathlib import Path

import pytest

from mound.blocks import operating
from mound.sizing import ngspice

ROOT = Path(__file__).resolve().parent.parent
CONTINUOUS = Path(ngspice.pdk_root()) / "sky130A" / "libs.tech" / "combined" / "continuous"
CHARGE, BOLTZMANN, EPSILON0 = 1.602176634e-19, 1.380649e-23, 8.8541878128e-12
MODELS = {"sky130": "sky130_fd_pr__nfet_g5v0d10v5", "sg13g2": "sg13_hv_nmos"}

# a device and bias that the estimate alone is tried at; the bench tests take theirs from the netlist and the bench
WIDTH, LENGTH, VGS, VDS, CELSIUS = 2e-6, 8e-6, 0.029, 3.3, 125.0


def release_hold(text, kit):
    """Drain and gate nets and the size in metres of release_hold in the bor33 subcircuit of a netlist."""
    found = re.search(r"^\.subckt bor33 .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if found is None:
        raise ValueError("the netlist defines no subcircuit bor33")
    lines = re.findall(r"^xrelease_hold (.*)$", found[0], re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"bor33 has {len(lines)} instances named release_hold")
    fields = lines[0].split()
    sizes = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
    if len(fields) < 5 or fields[4] != MODELS[kit] or fields[2:4] != ["VSS", "VSS"] or not {"w", "l"} <= set(sizes):
        raise ValueError(f"release_hold is not a {MODELS[kit]} with source and bulk at VSS and a w and l: {lines[0]!r}")
    try:
        width, length = (float(sizes[key].removesuffix("u")) * 1e-6 for key in ("w", "l"))
    except ValueError:
        raise ValueError(f"unreadable size of release_hold: {lines[0]!r}") from None
    return {"drain": fields[0].lower(), "gate": fields[1].lower(), "width": width, "length": length}


def probed(deck, includes, options, device):
    """The leakage bench's body with the configuration's includes and options, and a probe of release_hold.

    The probe prints the gate and drain voltages at the end of the run, where the bench reads the device currents."""
    lines = deck.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if [line.strip().lower() for line in lines[-2:]] != [".endc", ".end"]:
        raise ValueError("the bench does not end with .endc and .end")
    probe = [
        "let probe_end = length(time) - 1",
        f"let hold_gate = v(xdut.{device['gate']})[probe_end]",
        f"let hold_drain = v(xdut.{device['drain']})[probe_end]",
        "echo point 0", "print hold_gate hold_drain"]
    head = [f".include {ROOT / name}" for name in includes] + ([f".option {options}"] if options else [])
    return "\n".join(head + lines[:-2] + probe + [".endc"])


def figure(log, name):
    """One figure that the bench echoes as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the leakage bench printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"unreadable {name} in the leakage bench's log: {found[0]!r}") from None


def bench(kit, folder, netlist=None):
    """release_hold in the leakage bench at ff and 125 C on the built netlist: its size, bias and channel current.

    The committed bench prints neither the gate nor the drain voltage, so its body runs here with a probe added."""
    netlist = netlist or ROOT / "build" / kit / "netlist" / "bor33.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    text = netlist.read_text()
    spice = tomllib.loads((ROOT / "signoff" / f"bor33_{kit}.toml").read_text()).get("spice", {})
    try:
        device = release_hold(text, kit)
        body = probed((ROOT / "benches" / "leakage.sp").read_text(), spice.get("include", []), spice.get("options", ""), device)
        log = operating.run(kit, text, body, "ff", CELSIUS, folder=folder, title="leakage")
        bias = ngspice.points(log, ["hold_gate", "hold_drain"])[0]
        current = figure(log, "hold_na") * 1e-9
    except (ngspice.SimulationError, ValueError) as error:
        pytest.fail(f"the leakage bench on {kit} gave no bias or current of release_hold: {error}")
    return dict(device, vgs=bias["hold_gate"], vds=bias["hold_drain"], current=current)


HOLD = """.subckt bor33 VDD VSS RESET_N
xrelease_source REL PG VDD VDD sg13_hv_pmos w=1u l=8u
{line}
.ends bor33
"""


def test_release_hold_is_read_from_the_netlist():
    found = release_hold(HOLD.format(line="xrelease_hold REL SU VSS VSS sg13_hv_nmos w=2u l=8u"), "sg13g2")
    assert found == {"drain": "rel", "gate": "su", "width": pytest.approx(2e-6), "length": pytest.approx(8e-6)}
    found = release_hold(HOLD.format(line="xrelease_hold REL SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4"), "sky130")
    assert (found["width"], found["length"]) == (pytest.approx(0.5e-6), pytest.approx(4e-6))


@pytest.mark.parametrize("text, message", [
    ("* no block here\n", "no subcircuit"),
    (HOLD.format(line="xrelease_hold_1 REL SU x VSS sg13_hv_nmos w=2u l=4u"), "0 instances"),
    (HOLD.format(line="xrelease_hold REL SU VSS VSS sg13_hv_nmos w=2u l=8u\nxrelease_hold REL SU VSS VSS sg13_hv_nmos w=2u l=8u"),
     "2 instances"),
    (HOLD.format(line="xrelease_hold REL SU VSS VSS sg13_hv_pmos w=2u l=8u"), "is not a"),
    (HOLD.format(line="xrelease_hold REL SU x VSS sg13_hv_nmos w=2u l=8u"), "is not a"),
    (HOLD.format(line="xrelease_hold REL SU VSS VSS sg13_hv_nmos w=2u"), "is not a"),
    (HOLD.format(line="xrelease_hold REL SU VSS VSS sg13_hv_nmos w=2x l=8u"), "unreadable size"),
])
def test_a_netlist_without_one_plain_release_hold_fails(text, message):
    with pytest.raises(ValueError, match=message):
        release_hold(text, "sg13g2")


@pytest.mark.parametrize("log, message", [
    ("reset_na = 0.02\n", "0 times"),
    ("hold_na = 0.03\nhold_na = 0.03\n", "2 times"),
    ("hold_na = 0.03 nA\n", "unreadable"),
])
def test_a_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(ValueError, match=message):
        figure(log, "hold_na")


def test_a_bench_without_its_closing_lines_fails():
    device = {"drain": "rel", "gate": "su"}
    with pytest.raises(ValueError, match="does not end"):
        probed("leakage\n.control\nop\n.endc\n", [], "", device)
    with pytest.raises(ValueError, match="does not end"):
        probed("leakage\n.end\n", [], "", device)


def test_a_missing_netlist_or_a_failed_bench_run_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make first"):
        bench("sg13g2", tmp_path, tmp_path / "bor33.spice")
    with pytest.raises(pytest.fail.Exception, match="gave no bias or current"):
        bench("sg13g2", tmp_path, ROOT / "tests" / "cases" / "leakage" / "bor33_hold_only.spice")


def card(text, model, width, length):
    """Parameters of the bin of `model` that holds a device of this size; braced sums keep their first term."""
    for block in re.split(r"(?m)^\.model ", text):
        if not re.match(rf"{re.escape(model)}\.\d+ ", block):
            continue
        values = {}
        for name, value in re.findall(r"(\w+)\s*=\s*\{?\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", block):
            values.setdefault(name.lower(), float(value))
        if values.get("lmin", 1) <= length < values.get("lmax", 0) and values.get("wmin", 1) <= width < values.get("wmax", 0):
            return values
    raise ValueError(f"no bin of {model} holds W = {width:g}, L = {length:g}")


def corner_shift(text, name):
    found = re.search(rf"^\.param {re.escape(name)} = \{{0\.0\+corner_factor\*([-+\d.eE]+)\}}", text, re.MULTILINE)
    if found is None:
        raise ValueError(f"the corner file sets no {name}")
    return float(found[1])


def subthreshold(values, shift, width, length, vgs, vds, celsius):
    """BSIM4 weak-inversion drain current, I0 (1 - exp(-Vds/vt)) exp((Vgs - Vth - Voff') / (n vt)).

    Vth = vth0 + delvto + kt1 (T/Tnom - 1), n = 1 + nfactor (eps_si/Xdep)/Cox + cit/Cox and Voff' = voff + voffl/Leff.
    DIBL and body effect are left out."""
    temperature, nominal = celsius + 273.15, values["tnom"] + 273.15 if "tnom" in values else 303.15
    vt, vt_nominal = BOLTZMANN * temperature / CHARGE, BOLTZMANN * nominal / CHARGE
    silicon, oxide = 11.7 * EPSILON0, 3.9 * EPSILON0 / values["toxe"]
    doping = values["ndep"] * 1e6
    band_gap = 1.16 - 7.02e-4 * nominal ** 2 / (nominal + 1108)
    intrinsic = 1.45e16 * (nominal / 300.15) ** 1.5 * math.exp(21.5565981 - band_gap / (2 * vt_nominal))
    surface = 0.4 + vt_nominal * math.log(doping / intrinsic)
    depletion = math.sqrt(2 * silicon * surface / (CHARGE * doping))
    slope = 1 + values["nfactor"] * (silicon / depletion) / oxide + values["cit"] / oxide
    effective_length, effective_width = length - 2 * values["lint"], width - 2 * values["wint"]
    delvto = shift * (0.10 * 8 / (length * 1e6) + 0.90) * (0.045 * 7 / (width * 1e6) + 0.955)
    threshold = values["vth0"] + delvto + values["kt1"] * (temperature / nominal - 1)
    offset = values["voff"] + values["voffl"] / effective_length
    mobility = values["u0"] * (temperature / nominal) ** values["ute"]
    current = mobility * effective_width / effective_length * math.sqrt(CHARGE * silicon * doping / (2 * surface)) * vt ** 2
    return current * (1 - math.exp(-vds / vt)) * math.exp((vgs - threshold - offset) / (slope * vt))


def simulated(width, length, vgs, vds):
    """Channel current alone, as the leakage bench reads it; the supply current also carries gmin across the drain junction."""
    body = "\n".join([
        f"xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width * 1e6:g} l={length * 1e6:g}",
        f"vd d 0 {vds}", f"vg g 0 {vgs}",
        ".control", "save @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id]", "op",
        "let id = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id]", "echo point 0", "print id", ".endc"])
    log = operating.run("sky130", "", body, "ff", CELSIUS, title="off-state current of release_hold")
    return ngspice.points(log, ["id"])[0]["id"]


def test_release_hold_leakage_within_three_times_the_hand_estimate(tmp_path):
    held = bench("sky130", tmp_path)
    size = held["width"], held["length"]
    values = card((CONTINUOUS / "models_fet.spice").read_text(), "nhv_model", *size)
    shift = corner_shift((CONTINUOUS / "parameters_fet_ff.spice").read_text(), "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5")
    hand = subthreshold(values, shift, *size, held["vgs"], held["vds"], CELSIUS)
    found = simulated(*size, held["vgs"], held["vds"])
    print(f"sky130 release_hold: gate {held['vgs']:.6g} V, drain {held['vds']:.6g} V, bench {held['current']:.4g} A, "
          f"alone {found:.4g} A, hand {hand:.4g} A")
    assert 0.2e-12 < hand < 5e-12
    assert 1 / 3 < found / hand < 3


def test_the_estimate_falls_with_a_raised_threshold():
    values = card((CONTINUOUS / "models_fet.spice").read_text(), "nhv_model", WIDTH, LENGTH)
    base = subthreshold(values, -0.02, WIDTH, LENGTH, VGS, VDS, CELSIUS)
    raised = subthreshold(dict(values, vth0=values["vth0"] + 0.1), -0.02, WIDTH, LENGTH, VGS, VDS, CELSIUS)
    assert raised < base / 3


def test_a_size_of_no_bin_or_a_missing_corner_fails():
    text = (CONTINUOUS / "models_fet.spice").read_text()
    with pytest.raises(ValueError, match="no bin"):
        card(text, "nhv_model", 2e-6, 1e-3)
    with pytest.raises(ValueError, match="sets no"):
        corner_shift("* nothing here\n", "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5")


def alone_sg13g2(width, length, vgs, vds):
    """release_hold alone at the bench's bias: the current of its source pin and the model's own ids.

    The bulk is tied apart from the source, so the drain junction and the avalanche current return through the bulk
    and the source pin carries the channel current alone."""
    body = "\n".join([
        f"xm d g s 0 sg13_hv_nmos w={width * 1e6:g}u l={length * 1e6:g}u",
        f"vd d 0 {vds}", f"vg g 0 {vgs}", "vs s 0 0",
        ".control", "save all @n.xm.nsg13_hv_nmos[ids]", "op",
        "let pin = abs(i(vs))", "let channel = abs(@n.xm.nsg13_hv_nmos[ids])",
        "echo point 0", "print pin channel", ".endc"])
    log = operating.run("sg13g2", "", body, "ff", CELSIUS, title="off-state current of release_hold alone")
    return ngspice.points(log, ["pin", "channel"])[0]


def test_sg13g2_release_hold_leakage_matches_the_device_alone(tmp_path):
    held = bench("sg13g2", tmp_path)
    found = alone_sg13g2(held["width"], held["length"], held["vgs"], held["vds"])
    print(f"sg13g2 release_hold: gate {held['vgs']:.6g} V, drain {held['vds']:.6g} V, bench {held['current']:.4g} A, "
          f"alone {found['pin']:.4g} A at the source pin")
    assert 0.8 < found["pin"] / held["current"] < 1.25
    assert found["channel"] == pytest.approx(found["pin"], rel=0.01)
