import shutil

import pytest
from liberty.parser import parse_liberty

import spice

VDD = 3.3
SLEW, LOAD = 0.04, 0.002          # ns, pF: the table entry compared
EPSILON_OX = 3.9 * 8.854e-12      # F/m

# sg13g2_moshv_parm.lib, mos_tt: oxide and overlap (toxo, toxovo, lov less 10 nm after layout),
# drain junction (cjorbot, cjorsti); threshold about 0.8 V for both hv devices
NMOS = {"tox": 7.4256e-9, "toxov": 7.4256e-9, "lov": 6.3866e-8 - 1e-8, "cjbot": 0.85856e-3, "cjsti": 2.4557e-11}
PMOS = {"tox": 6.945e-9, "toxov": 6.945e-9, "lov": 3.471e-8 - 1e-8}
THRESHOLD = 0.8


@pytest.fixture(scope="module")
def library(root):
    return parse_liberty((root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()).get_group("cell", "HVINV_X1")


@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted("HVINV_X1")


def table_entry(group, slew, load):
    slews = list(group.get_array("index_1")[0])
    loads = list(group.get_array("index_2")[0])
    return float(group.get_array("values")[slews.index(slew)][loads.index(load)])


def internal_energy(library):
    """rise_power + fall_power of Y from A at the compared entry, in J."""
    power = library.get_group("pin", "Y").get_group("internal_power")
    return (table_entry(power.get_group("rise_power"), SLEW, LOAD) +
            table_entry(power.get_group("fall_power"), SLEW, LOAD)) * 1e-12


def devices_and_wires(netlist):
    devices, wires = {}, []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5:
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            devices[words[5]] = {key: float(value.rstrip("pu")) * (1e-12 if value.endswith("p") else 1e-6)
                                 for key, value in params.items() if key in ("w", "l", "ad", "pd")}
        elif words and words[0].startswith("Cw"):
            wires.append((words[1], words[2], float(words[3])))
    return devices, wires


def hand_energy(netlist):
    """C V^2 of Y for one whole cycle, less the load: each capacitance that VDD charges when Y rises
    with A held low. Y to VSS and Y to A wiring from the extracted netlist; the NMOS drain junction at
    zero bias; both drain overlaps; and half the channel charge of each device, which leaves by the
    drain at turn-off (W L Cox (VDD - Vt) / 2). Capacitance from Y to VDD draws nothing from VDD."""
    devices, wires = devices_and_wires(netlist)
    wiring = sum(c for a, b, c in wires if {a, b} in ({"Y", "VSS"}, {"A", "Y"}))
    n, p = devices["sg13_hv_nmos"], devices["sg13_hv_pmos"]
    junction = n["ad"] * NMOS["cjbot"] + n["pd"] * NMOS["cjsti"]
    overlap = sum(EPSILON_OX / d["toxov"] * d["lov"] * m["w"] for d, m in ((NMOS, n), (PMOS, p)))
    channel = sum(EPSILON_OX / d["tox"] * m["w"] * m["l"] for d, m in ((NMOS, n), (PMOS, p)))
    charge = (wiring + junction + overlap) * VDD + channel * (VDD - THRESHOLD) / 2
    return charge * VDD


def run_case(root, tmp_path, netlist, name, measures):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(netlist, folder / "netlist.spice")
    deck = (root / "tests" / "cases" / "char" / f"{name}.sp").read_text()
    deck = deck.replace(".include netlist.spice", f".include {folder / 'netlist.spice'}")
    values, _ = spice.run(deck, folder / "run", measures)
    return values


def test_energy_against_hand_calculation(library, netlist):
    ratio = internal_energy(library) / hand_energy(netlist)
    assert 0.67 < ratio < 1.5, f"Liberty {internal_energy(library):.3e} J, hand {hand_energy(netlist):.3e} J"


def test_energy_against_a_whole_cycle(root, tmp_path, library, netlist):
    values = run_case(root, tmp_path, netlist, "inv_cycle_energy", ["cycle_charge", "y_start"])
    assert values["y_start"] == pytest.approx(VDD, abs=0.01)
    leakage = max(float(group["value"]) for group in library.get_groups("leakage_power")) * 1e-12
    cycle = -VDD * values["cycle_charge"] - LOAD * 1e-12 * VDD ** 2 - leakage * 20e-9
    assert internal_energy(library) == pytest.approx(cycle, rel=0.05)


def test_leakage_against_operating_point(root, tmp_path, library, netlist):
    values = run_case(root, tmp_path, netlist, "inv_leakage_op", ["current_a0", "current_a1"])
    by_state = {group["when"].value: float(group["value"]) * 1e-12 for group in library.get_groups("leakage_power")}
    assert by_state["!A"] == pytest.approx(-VDD * values["current_a0"], rel=0.2)
    assert by_state["A"] == pytest.approx(-VDD * values["current_a1"], rel=0.2)
    assert float(library["cell_leakage_power"]) * 1e-12 == pytest.approx(max(by_state.values()), rel=1e-5)
