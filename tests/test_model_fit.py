"""Model parameter fits against synthetic curves of known answer and a recorded core run."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse
import scipy.sparse.linalg

from vref import blocks, macro, model_fit, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
TEMPS = np.arange(-40.0, 126.0, 5.0)
SUPPLIES = np.round(np.arange(2.5, 3.65, 0.1), 2)


def vbe(vg0, vbe0, eta, temps=TEMPS):
    return model_fit.vbe_curve({"vg0": vg0, "vbe0": vbe0, "eta": eta}, temps)


def dvbe(neff0, neff_tc, temps=TEMPS):
    return model_fit.dvbe_curve({"neff0": neff0, "neff_tc": neff_tc}, temps)


# VBE1

def test_vbe_form_by_hand():
    # at T0 the curve is vbe0; at 2 T0 it is 2 vbe0 - vg0 - eta VT(2 T0) ln 2
    t0 = 27.0 + 273.15
    assert vbe(1.17, 0.66, 3.5, [27.0])[0] == pytest.approx(0.66, abs=1e-15)
    expected = 2 * 0.66 - 1.17 - 3.5 * 8.617333262e-5 * 2 * t0 * math.log(2)
    assert vbe(1.17, 0.66, 3.5, [2 * t0 - 273.15])[0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("vg0, vbe0, eta", [(1.17, 0.66, 3.5), (1.05, 0.70, 1.75), (0.98, 0.6658, 3.08), (1.20, 0.64, -1.0)])
def test_vbe_parameters_come_back(vg0, vbe0, eta):
    fitted = model_fit.fit_vbe(TEMPS, vbe(vg0, vbe0, eta))
    assert fitted["vg0"] == pytest.approx(vg0, abs=1e-6)
    assert fitted["vbe0"] == pytest.approx(vbe0, abs=1e-9)
    assert fitted["eta"] == pytest.approx(eta, abs=1e-4)


def test_vbe_fit_tells_eta_from_half_of_it():
    low = model_fit.fit_vbe(TEMPS, vbe(1.17, 0.66, 1.75))
    high = model_fit.fit_vbe(TEMPS, vbe(1.17, 0.66, 3.5))
    assert high["eta"] - low["eta"] == pytest.approx(1.75, abs=1e-4)


def test_vbe_fit_at_another_tnom():
    temps = np.arange(-40.0, 126.0, 15.0)
    curve = model_fit.vbe_curve({"vg0": 1.1, "vbe0": 0.7, "eta": 2.0}, temps, tnom_c=0.0)
    fitted = model_fit.fit_vbe(temps, curve, tnom_c=0.0)
    assert fitted == pytest.approx({"vg0": 1.1, "vbe0": 0.7, "eta": 2.0}, abs=1e-6)


def test_vbe_that_the_form_cannot_follow():
    curve = vbe(1.17, 0.66, 3.5)
    curve[20:] += 2e-3
    with pytest.raises(ValueError, match="departs"):
        model_fit.fit_vbe(TEMPS, curve)


@pytest.mark.parametrize("scale", [0.0, 2.0])
def test_vbe_of_a_dead_or_shorted_junction(scale):
    with pytest.raises(ValueError, match="junction"):
        model_fit.fit_vbe(TEMPS, scale * vbe(1.17, 0.66, 3.5))


# dVBE

@pytest.mark.parametrize("neff0, neff_tc", [(20.0, 0.0), (21.47, 0.155), (10.0, -0.3), (40.0, 0.31)])
def test_dvbe_parameters_come_back(neff0, neff_tc):
    fitted = model_fit.fit_dvbe(TEMPS, dvbe(neff0, neff_tc))
    assert fitted["neff0"] == pytest.approx(neff0, rel=1e-9)
    assert fitted["neff_tc"] == pytest.approx(neff_tc, abs=1e-9)


def test_dvbe_of_ln_20_at_27_c():
    # VT ln 20 = 25.865 mV x 2.9957 at 300.15 K
    assert dvbe(20.0, 0.0, [27.0])[0] == pytest.approx(77.485e-3, abs=0.005e-3)


@pytest.mark.parametrize("sign", [0.0, -1.0])
def test_dvbe_of_a_core_that_is_off_or_reversed(sign):
    with pytest.raises(ValueError, match="not running"):
        model_fit.fit_dvbe(TEMPS, sign * dvbe(20.0, 0.1))


# offset

@pytest.mark.parametrize("vos0, vos_tc", [(-0.19e-3, -0.29e-6), (0.19e-3, 0.29e-6), (2e-3, -5e-6)])
def test_offset_comes_back_with_its_sign(vos0, vos_tc):
    fitted = model_fit.fit_offset(TEMPS, vos0 + vos_tc * (TEMPS - 27.0))
    assert fitted["vos0"] == pytest.approx(vos0, abs=1e-12)
    assert fitted["vos_tc"] == pytest.approx(vos_tc, abs=1e-14)


def test_offset_over_supply_in_either_order():
    supplies = np.array([2.5, 3.3, 3.6])
    offsets = -0.2e-3 + 90e-6 * (supplies - 3.3)
    assert model_fit.fit_offset_supply(supplies, offsets)["vos_vdd"] == pytest.approx(90e-6, rel=1e-9)
    assert model_fit.fit_offset_supply(supplies[::-1], offsets[::-1])["vos_vdd"] == pytest.approx(90e-6, rel=1e-9)


def test_open_loop_offset_is_refused():
    with pytest.raises(ValueError, match="loop"):
        model_fit.fit_offset(TEMPS, np.full(len(TEMPS), 0.2))
    with pytest.raises(ValueError, match="loop"):
        model_fit.fit_offset_supply([2.5, 3.6], [0.0, -0.1])


# resistor unit and switches

def unit_curve(value, tc1, tc2, points, centre):
    return value * (1 + tc1 * (points - centre) + tc2 * (points - centre) ** 2)


@pytest.mark.parametrize("tc1, tc2", [(170e-6, 0.4e-6), (-950e-6, 0.0), (340e-6, -0.8e-6)])
def test_resistor_comes_back(tc1, tc2):
    fitted = model_fit.fit_resistor(TEMPS, unit_curve(3538.0, tc1, tc2, TEMPS, 27.0))
    assert fitted["ru0"] == pytest.approx(3538.0, rel=1e-9)
    assert fitted["ru_tc1"] == pytest.approx(tc1, abs=1e-12)
    assert fitted["ru_tc2"] == pytest.approx(tc2, abs=1e-14)


def switch_tables(ron0=19.4, tc1=3.5e-3, tc2=3.8e-6, vdd1=-0.148, vdd2=0.125):
    widths = np.array([1.0, 2.0, 4.0, 8.0, 16.2])
    by_temp = np.outer(unit_curve(1.0, tc1, tc2, TEMPS, 27.0), ron0 * widths)
    by_supply = np.outer(unit_curve(1.0, vdd1, vdd2, SUPPLIES, 3.3), ron0 * widths)
    return by_temp, by_supply, ron0 * widths


def test_switches_come_back():
    by_temp, by_supply, at_nominal = switch_tables()
    fitted = model_fit.fit_switches(TEMPS, by_temp, SUPPLIES, by_supply)
    assert [fitted[f"ron{bit}"] for bit in range(5)] == pytest.approx(list(at_nominal), rel=1e-9)
    assert fitted["ron_tc1"] == pytest.approx(3.5e-3, rel=1e-9)
    assert fitted["ron_tc2"] == pytest.approx(3.8e-6, rel=1e-6)
    assert fitted["ron_vdd1"] == pytest.approx(-0.148, rel=1e-9)
    assert fitted["ron_vdd2"] == pytest.approx(0.125, rel=1e-9)


def test_switch_columns_keep_their_bits():
    by_temp, by_supply, at_nominal = switch_tables()
    fitted = model_fit.fit_switches(TEMPS, by_temp[:, ::-1], SUPPLIES, by_supply[:, ::-1])
    assert fitted["ron0"] == pytest.approx(at_nominal[4]) and fitted["ron4"] == pytest.approx(at_nominal[0])


@pytest.mark.parametrize("change", ["short", "columns", "negative", "nan", "text", "none", "supply_order"])
def test_switch_tables_garbled(change):
    by_temp, by_supply, _ = switch_tables()
    supplies = SUPPLIES
    if change == "short":
        by_temp = by_temp[:-1]
    elif change == "columns":
        by_supply = by_supply[:, :4]
    elif change == "negative":
        by_temp[3, 2] = -by_temp[3, 2]
    elif change == "nan":
        by_supply[2, 1] = math.nan
    elif change == "text":
        by_temp = [["19.4"] * 4 + ["x"]] * len(TEMPS)
    elif change == "none":
        by_supply = None
    else:
        supplies = SUPPLIES[::-1]
    with pytest.raises(ValueError):
        model_fit.fit_switches(TEMPS, by_temp, supplies, by_supply)


# buffer

def test_buffer_offset_and_slope_in_either_order():
    # atest = vin + 0.3 mV + 2e-3 (vin - 0.75 V)
    levels = [0.6658, 0.7506]
    offsets = [0.3e-3 + 2e-3 * (level - 0.75) for level in levels]
    for order in (slice(None), slice(None, None, -1)):
        fitted = model_fit.fit_buffer(levels[order], offsets[order])
        assert fitted["buf_offset"] == pytest.approx(0.3e-3, abs=1e-12)
        assert fitted["buf_slope"] == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("levels, offsets", [
    ([0.75], [0.0]),
    ([0.75, 0.751], [0.0, 0.0]),
    ([0.66, 0.75], [0.0]),
    ([0.66, 0.75], [0.0, 0.2]),
    ([0.66, None], [0.0, 0.0]),
    (None, [0.0, 0.0]),
])
def test_buffer_inputs_garbled(levels, offsets):
    with pytest.raises(ValueError):
        model_fit.fit_buffer(levels, offsets)


# core

def test_core_fit_and_single_point_agree():
    vbe1 = vbe(1.0, 0.6658, 3.1)
    ptat = vbe1 - dvbe(21.5, 0.15)
    vb = vbe1 - 0.2e-3
    fitted = model_fit.fit_core(TEMPS, vbe1, vb, ptat)
    assert fitted["vbe0"] == pytest.approx(0.6658, abs=1e-9)
    assert fitted["neff0"] == pytest.approx(21.5, rel=1e-9)
    assert fitted["vos0"] == pytest.approx(-0.2e-3, abs=1e-12)
    single = model_fit.core_at_tnom(0.6658, 0.6656, 0.6658 - float(dvbe(21.5, 0.15, [27.0])[0]))
    assert single == pytest.approx({"vbe0": 0.6658, "neff0": 21.5, "vos0": -0.2e-3}, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("vbe1, vb, ptat", [
    (0.0, 0.0, 0.0),
    (0.6658, 0.6658, 0.70),
    (0.6658, 0.75, 0.59),
    (math.nan, 0.6658, 0.59),
    (None, 0.6658, 0.59),
    ("0.6658", 0.6658, 0.59),
])
def test_single_point_garbled(vbe1, vb, ptat):
    with pytest.raises(ValueError):
        model_fit.core_at_tnom(vbe1, vb, ptat)


@pytest.mark.parametrize("change", ["short", "unsorted", "repeated", "nan", "text", "none", "absolute_zero", "lengths"])
def test_garbled_curves(change):
    temps, curve = TEMPS.copy(), vbe(1.17, 0.66, 3.5)
    if change == "short":
        temps, curve = temps[:3], curve[:3]
    elif change == "unsorted":
        temps[[4, 5]] = temps[[5, 4]]
    elif change == "repeated":
        temps[5] = temps[4]
    elif change == "nan":
        curve[7] = math.nan
    elif change == "text":
        curve = ["0.66"] * (len(temps) - 1) + ["x"]
    elif change == "none":
        curve = None
    elif change == "absolute_zero":
        temps = temps - 300.0
    else:
        curve = curve[:-1]
    with pytest.raises(ValueError):
        model_fit.fit_vbe(temps, curve)


def test_core_fit_wants_one_value_per_temperature():
    vbe1 = vbe(1.0, 0.6658, 3.1)
    with pytest.raises(ValueError):
        model_fit.fit_core(TEMPS, vbe1, vbe1[:-1], vbe1 - 0.08)


# recorded run: the extracted core at tt, code 16

def test_recorded_core_run_fits_within_the_tolerances():
    names = ["v(vref)", "v(xtop.vbe1)", "v(xtop.vb)", "v(xtop.ptat)", "i(viref)"]
    data = spice.read_wrdata(CASES / "core_sweep.txt", names, rows=len(TEMPS))
    fitted = model_fit.fit_core(data["scale"], data["v(xtop.vbe1)"], data["v(xtop.vb)"], data["v(xtop.ptat)"])
    assert fitted["vbe0"] == pytest.approx(0.6658, abs=0.5e-3)
    assert fitted["neff0"] == pytest.approx(21.5, abs=0.5)
    assert 0 < fitted["neff_tc"] < 0.3
    assert abs(fitted["vos0"]) < 1e-3


def test_recorded_device_run_fits():
    names = ["ru"] + [f"ron{bit}" for bit in range(5)]
    by_temp = spice.read_wrdata(CASES / "devices_temp.txt", names, rows=len(TEMPS))
    by_supply = spice.read_wrdata(CASES / "devices_vdd.txt", names, rows=len(SUPPLIES))
    unit = model_fit.fit_resistor(by_temp["scale"], by_temp["ru"])
    # rppd: 260 Ohm/sq over 14 squares and two heads, +170 ppm/K in the body
    assert unit["ru0"] == pytest.approx(3538.4, abs=1.0)
    assert 100e-6 < unit["ru_tc1"] < 200e-6
    switches = model_fit.fit_switches(by_temp["scale"], np.column_stack([by_temp[f"ron{bit}"] for bit in range(5)]),
                                      by_supply["scale"], np.column_stack([by_supply[f"ron{bit}"] for bit in range(5)]))
    assert [switches[f"ron{bit}"] / switches["ron0"] for bit in range(4)] == pytest.approx([1, 2, 4, 8], rel=1e-3)
    assert switches["ron_tc1"] > 0 and switches["ron_vdd1"] < 0


# model card

def test_model_card_lists_every_parameter_once():
    card = model_fit.model_card("vref_fit", {"vbe0": 0.6658, "eta": 3.08, "vos0": -1.9e-4})
    assert card.split("\n")[0] == ".model vref_fit vref"
    words = " ".join(line[2:] for line in card.split("\n")[1:]).split()
    assert words == ["eta=3.08", "vbe0=0.6658", "vos0=-0.00019"]


@pytest.mark.parametrize("parameters", [{}, {"vbe0": math.nan}, {"vbe0": None}, {"vbe0": "0.66"}, {"vbe0": True}])
def test_model_card_refuses(parameters):
    with pytest.raises(ValueError):
        model_fit.model_card("vref_fit", parameters)


# the model against the netlist

def unit_network(text):
    """Unit resistors of vref_core as (node, node) pairs, the strings expanded."""

    def expand(pieces, prefix, strings):
        units = []
        for index, (a, b, cell) in enumerate(pieces):
            ends = {"a": a, "b": b}
            units += [tuple(ends.get(node, f"{prefix}{index}.{node}") for node in pair) for pair in strings[cell]]
        return units

    piece = r"(?im)^X\S+\s+(\S+)\s+(\S+)\s+vss\s+(vref_core_r\d+)\s*$"
    strings = {"vref_core_r1": [("a", "b")]}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(vref_core_r\d+)\s+a\s+b\s+vss\s*\n(.*?)^\.ends", text):
        if name != "vref_core_r1":
            strings[name] = expand(re.findall(piece, body), "", strings)
    core = re.search(r"(?ims)^\.subckt\s+vref_core\s.*?^\.ends", text)[0]
    return expand(re.findall(piece, core), "top", strings)


def resistance(units, start, end):
    """Resistance between two nodes in units, every switch open."""
    reached, waiting = {start}, [start]
    while waiting:
        node = waiting.pop()
        for pair in units:
            if node in pair:
                other = pair[1] if pair[0] == node else pair[0]
                if other not in reached:
                    reached.add(other)
                    waiting.append(other)
    assert end in reached, f"{end} is not connected to {start}"

    # end is grounded, one unit of current goes in at start
    nodes = sorted(reached - {end})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = scipy.sparse.lil_matrix((len(nodes), len(nodes)))
    for pair in units:
        if pair[0] in reached:
            for near, far in (pair, pair[::-1]):
                if near in index:
                    conductance[index[near], index[near]] += 1
                    if far in index:
                        conductance[index[near], index[far]] -= 1
    drive = np.zeros(len(nodes))
    drive[index[start]] = 1
    return float(scipy.sparse.linalg.spsolve(conductance.tocsr(), drive)[index[start]])


def test_model_counts_follow_the_netlist():
    units = unit_network((ROOT / "cells" / "vref_core.spice").read_text())
    model = (ROOT / "model" / "vref.va").read_text()

    def default(name):
        text = re.search(rf"parameter real {name} = ([^;]*?)(\s+from.*)?;", model)[1]
        numerator, _, denominator = text.partition("/")
        return float(numerator) / float(denominator or 1)

    assert resistance(units, "vb", "ptat") == pytest.approx(default("r2_units"), abs=1e-9)
    assert resistance(units, "vb", "vss") == pytest.approx(default("r3_units"), abs=1e-9)
    assert abs(resistance(units, "vbe1", "vss") - default("r3_units") / 2) <= 0.5 + 1e-9
    assert resistance(units, "vref", "n4") == pytest.approx(default("r4_units"), abs=1e-9)
    for bit in range(5):
        upper = f"n{bit}"
        lower = f"n{bit - 1}" if bit else "vss"
        assert resistance(units, upper, lower) == pytest.approx(2 ** bit * default("lsb_units"), abs=1e-9)


def test_schematic_devices_of_the_core():
    unit, switches = blocks.schematic_devices(ROOT / "cells" / "vref_core.spice")
    assert unit == "w=1u l=10.8u"
    assert [sizes for _, sizes in switches] == ["w=100u l=0.5u ng=8", "w=50u l=0.5u ng=4", "w=25u l=0.5u ng=2",
                                                "w=12.5u l=0.5u", "w=6.25u l=0.5u"]


def test_schematic_without_a_switch_is_refused(tmp_path):
    text = (ROOT / "cells" / "vref_core.spice").read_text()
    broken = tmp_path / "vref_core.spice"
    broken.write_text(re.sub(r"(?m)^XN2 .*\n", "", text))
    with pytest.raises(ValueError, match="XN2"):
        blocks.schematic_devices(broken)


# the compiled model

needs_tools = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                                 reason="openvaf or ngspice is not on PATH")
HAND = {"vbe0": 0.66, "neff0": 20.0, "neff_tc": 0.0, "vos0": 0.0, "vos_tc": 0.0, "vos_vdd": 0.0,
        "ru0": 3500.0, "ru_tc1": 0.0, "ru_tc2": 0.0, "buf_offset": 0.0, "buf_slope": 0.0,
        **{f"ron{bit}": 0.0 for bit in range(5)}}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model" / "vref.va"), "-o",
                    str(folder / "vref.osdi")], check=True, capture_output=True)
    spice.spiceinit(folder, [folder / "vref.osdi"], inherited=folder / "none")
    return folder


def simulate(folder, parameters, code=16, vddd=1.2, temp=27.0, selects=(), name="model"):
    levels = {f"trim{bit}": code >> bit & 1 for bit in range(5)} | {"sel_vref": 0, "sel_vbe1": 0, "sel_ptat": 0,
                                                                       "buf_en": 0}
    levels |= {select: 1 for select in selects}
    lines = [f"{name}: the compiled model on simple loads", "Vdd vdda 0 3.3", f"Vdd1 vddd 0 {vddd}",
             "NTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en card",
             model_fit.model_card("card", parameters), "Cvref vref 0 5p", "Viref iref load 0", "Rload load 0 100k",
             "Ratest atest 0 1Meg"]
    lines += [f"V{pin} {pin} 0 {level * vddd}" for pin, level in levels.items()]
    lines += [".control", "set numdgt=12", f"option temp={temp}", "op", "print v(vref) v(atest) i(viref) > values.txt", ".endc"]
    spice.run(spice.write_deck(folder / f"{name}.sp", "\n".join(lines)), ["values.txt"])
    return spice.read_print(folder / "values.txt", ["v(vref)", "v(atest)", "i(viref)"])


def by_hand(code, temp=27.0, vbe0=0.66):
    """Vref of the model's equations with no offset and no switch resistance."""
    thermal = model_fit.thermal_voltage(temp)
    return (216 + code) / 3 * (vbe0 / 107 + thermal * math.log(20.0) / 21)


@needs_tools
@pytest.mark.parametrize("code", [0, 1, 5, 15, 16, 17, 31])
def test_model_follows_the_trim_law(compiled, code):
    values = simulate(compiled, HAND, code=code, name=f"code{code}")
    assert values["v(vref)"] == pytest.approx(by_hand(code), rel=1e-6)
    assert values["i(viref)"] == pytest.approx(0.8 * by_hand(code) / ((216 + code) / 3 * 3500.0), rel=1e-5)


@needs_tools
def test_model_without_vddd_holds_code_16_and_the_test_path_off(compiled):
    values = simulate(compiled, HAND, code=3, vddd=0.0, selects=("sel_vbe1", "buf_en"), name="absent")
    assert values["v(vref)"] == pytest.approx(by_hand(16), rel=1e-6)
    assert abs(values["v(atest)"]) < 1e-9


@needs_tools
@pytest.mark.parametrize("select, expected", [("sel_vbe1", 0.66), ("sel_ptat", 0.66 - float(dvbe(20.0, 0.0, [27.0])[0])),
                                              ("sel_vref", by_hand(16))])
def test_model_test_path_carries_the_buffer_offset(compiled, select, expected):
    values = simulate(compiled, HAND | {"buf_offset": 1e-3, "buf_slope": 0.01}, selects=(select, "buf_en"),
                      name=select)
    # the 10 Ohm output against the 1 MOhm pin load
    target = expected + 1e-3 + 0.01 * (expected - 0.75)
    assert values["v(atest)"] == pytest.approx(target * 1e6 / (1e6 + 10), rel=1e-6)


@needs_tools
def test_model_switch_resistance_goes_with_its_bit(compiled):
    # bit 0 low leaves ron0 in R4, bit 0 high inserts the segment instead
    low = simulate(compiled, HAND | {"ron0": 350.0}, code=16, name="ron_low")
    high = simulate(compiled, HAND | {"ron0": 350.0}, code=17, name="ron_high")
    unit = by_hand(16) / (232 / 3)
    assert low["v(vref)"] == pytest.approx(by_hand(16) + unit * 0.1, rel=1e-6)
    assert high["v(vref)"] == pytest.approx(by_hand(17), rel=1e-6)


@needs_tools
def test_model_offset_and_temperature(compiled):
    # an offset reaches Vref through R4/R3 + R4/R2; at 127 C VBE1 follows the form
    base = simulate(compiled, HAND, name="base")
    offset = simulate(compiled, HAND | {"vos0": 1e-3}, name="offset")
    assert offset["v(vref)"] - base["v(vref)"] == pytest.approx(1e-3 * 232 / 3 * (1 / 107 + 1 / 21), rel=1e-6)
    hot = simulate(compiled, HAND | {"vg0": 1.17, "eta": 3.5}, temp=127.0, name="hot")
    vbe1 = float(vbe(1.17, 0.66, 3.5, [127.0])[0])
    assert hot["v(vref)"] == pytest.approx(by_hand(16, temp=127.0, vbe0=vbe1), rel=1e-6)


# decks of the block runs

def test_devices_deck_sweeps_temperature_then_supply():
    text, names = blocks.devices_deck("/h.spice", ROOT / "cells" / "vref_core.spice", TEMPS, SUPPLIES)
    lines = text.split("\n")
    assert names == ["ru", "ron0", "ron1", "ron2", "ron3", "ron4"]
    assert lines[1] == ".include /h.spice" and "XRU unit 0 0 rppd w=1u l=10.8u" in lines
    assert "XN0 s0 vdda 0 0 sg13_hv_nmos w=100u l=0.5u ng=8" in lines
    assert "XN4 s4 vdda 0 0 sg13_hv_nmos w=6.25u l=0.5u" in lines
    order = [lines.index(line) for line in ("dc temp -40 125 5", "option temp=27", "dc vdev 2.5 3.6 0.1")]
    assert order == sorted(order)


@pytest.mark.parametrize("points", [[2.5, 3.0, 3.6], [3.6, 3.1, 2.6], [27.0, 27.0]])
def test_devices_deck_refuses_an_uneven_sweep(points):
    with pytest.raises(ValueError, match="equal steps"):
        blocks.devices_deck("/h.spice", ROOT / "cells" / "vref_core.spice", TEMPS, points)


def test_buffer_control_selects_one_channel_at_a_time():
    lines = blocks.buffer_control("buffer")
    assert lines.index("alter vsel_vbe1 dc = $&high") < lines.index("wrdata buffer_vbe1.txt v(atest) v(vref) v(xtop.vbe1)")
    assert lines.index("alter vsel_vbe1 dc = 0") < lines.index("alter vsel_vref dc = $&high")
    assert lines[-2:] == ["alter vsel_vref dc = 0", "alter vbuf_en dc = 0"]


def test_model_netlist_drives_every_pin():
    text = blocks.model_netlist("/h.spice", ".model vref_fit vref\n+ vbe0=0.66")
    assert "NTOP vdda 0 vddd vref iref atest trim0 trim1 trim2 trim3 trim4 sel_vref sel_vbe1 sel_ptat buf_en vref_fit" in text
    for name in ("trim0", "trim4", "sel_vref", "sel_vbe1", "sel_ptat", "buf_en"):
        assert f"V{name} {name}_s 0 dc 0" in text


def test_port_lists_follow_the_cells():
    # the macro's own ports, vss on ground; the model has them all but pd
    top = (ROOT / "cells" / "vref_top.spice").read_text()
    head = re.search(r"(?ims)^\.subckt\s+vref_top\s+(.*?)\n(?!\+)", top)[1]
    ports = head.replace("\n+", " ").split()
    assert macro.TOP_PORTS.split() == ["0" if port == "vss" else port for port in ports]
    assert macro.MODEL_PORTS.split() == macro.TOP_PORTS.split()[:-1] and ports[-1] == "pd"
    model = (ROOT / "model" / "vref.va").read_text()
    pins = re.search(r"module\s+vref\s*\((.*?)\);", model, re.S)[1]
    assert [pin.strip() for pin in pins.split(",")] == ["vss" if port == "0" else port for port in macro.MODEL_PORTS.split()]
    assert set(macro.INPUTS) <= set(ports)


def test_inputs_by_name():
    assert macro.set_inputs(buf_en=True, sel_ptat=False) == ["alter vbuf_en dc = $&high", "alter vsel_ptat dc = 0"]
    with pytest.raises(ValueError, match="sel_vdd"):
        macro.set_inputs(sel_vdd=True)
