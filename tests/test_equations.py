"""Reference equations against ngspice"""

import json
from pathlib import Path

import numpy as np
import pytest

from hyatherm import sim
from hyatherm.sizing import equations, pelgrom, reference, techparams

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/tsense_ref.spice"


def test_thermal_voltage_hand_value():
    assert equations.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# Listed miss: equation 4 leaves out the body effect of Mn2, whose source sits on Mn3. At the self-cascode
# sizing it reads Vds3 15 % high (77.9 mV against 68.0 mV), and equation 7 squares that into 36 % high.
@pytest.mark.xfail(strict=True, reason="equation 4 omits Mn2's body effect; equation 7 reads 36 % high")
def test_equation_7_against_operating_point():
    print("equation 7 against the schematic's operating point, tt, 27 C")
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())
    devices = sizing["devices"]
    segment = techparams.extract("nfet_01v8", devices["Mn3"]["w"], devices["Mn3"]["l"], "tt", 27.0)
    pair = techparams.extract("nfet_01v8", devices["Mn1"]["w"], devices["Mn1"]["l"], "tt", 27.0)
    predicted = equations.reference_current(sizing, segment, pair)
    simulated = reference.operating_point(NETLIST)["iout"]
    print(f"eq. 7 {predicted * 1e9:.2f} nA, ngspice {simulated * 1e9:.2f} nA")
    assert predicted / simulated == pytest.approx(1.0, abs=0.25)


def test_equation_3_with_the_simulated_drop():
    print("equation 3: Iref from the simulated Vds3, the triode segment's mu Cox and the stack aspects")
    devices = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())["devices"]
    segment = techparams.extract("nfet_01v8", devices["Mn3"]["w"], devices["Mn3"]["l"], "tt", 27.0)
    point = reference.operating_point(NETLIST)
    s3 = equations.aspect(devices["Mn3"]["w"], devices["Mn3"]["l"], devices["Mn3"]["segments"])
    s4 = equations.aspect(devices["Mn4"]["w"], devices["Mn4"]["l"], devices["Mn4"]["segments"])
    predicted = equations.iref_from_vds3(s3, s4, segment["mucox"], point["vds3"])
    print(f"eq. 3 {predicted * 1e9:.2f} nA, ngspice {point['iout'] * 1e9:.2f} nA")
    assert predicted / point["iout"] == pytest.approx(1.0, abs=0.25)


def test_equation_4_drop_across_triode_device():
    print("equation 4: Vds3 = eta VT ln(S2/S1) against v(s)")
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())
    pair = techparams.extract("nfet_01v8", sizing["devices"]["Mn1"]["w"], sizing["devices"]["Mn1"]["l"], "tt", 27.0)
    predicted = equations.vds3(pair["eta"], 27.0, 1.0, sizing["devices"]["Mn2"]["mult"])
    simulated = reference.operating_point(NETLIST)["vds3"]
    print(f"eq. 4 {predicted * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
    assert predicted / simulated == pytest.approx(1.0, abs=0.25)


def test_fit_on_synthetic_sweep():
    # Subthreshold slope of eta = 1.4, square law with Vth 0.5 V and k 100 uA/V^2 above it
    vt = equations.thermal_voltage(27.0)
    vgs = np.arange(0.0, 1.8, 0.005)
    weak = 1e-7 * np.exp((vgs - 0.5) / (1.4 * vt))
    strong = 0.5 * 1e-4 * np.clip(vgs - 0.5, 0, None) ** 2
    values = techparams.fit(vgs, np.minimum(weak, 1e-7) + strong, 27.0)
    assert values["eta"] == pytest.approx(1.4, rel=0.02)
    assert values["vth"] == pytest.approx(0.5, abs=0.03)
    assert values["k"] == pytest.approx(1e-4, rel=0.1)


def test_stack_against_one_long_device():
    print("stack of 4 x L 5 um against one device of L 20 um")
    decks = []
    for vds in (0.1, 0.9):
        stack = "".join(f"X{i} {'d' if i == 1 else f'm{i - 1}'} g {'0' if i == 4 else f'm{i}'} 0 "
                        f"sky130_fd_pr__nfet_01v8 W=0.5 L=5\n" for i in range(1, 5))
        for body in (stack, "X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20\n"):
            decks.append("* stack\n" + sim.header("tt", 27) + f"Vd d 0 {vds}\nVg g 0 0.8\n{body}.op\n.end\n")
    results = sim.run_many(decks, base="build/sim/tests")
    currents = [-r.value("i(vd)") for r in results]
    for stacked, single in (currents[0:2], currents[2:4]):
        print(f"stack {stacked * 1e9:.2f} nA, one device {single * 1e9:.2f} nA")
        assert stacked / single == pytest.approx(1.0, abs=0.15)


# Cores and rail against one operating point of the block, tt, 27 C, 1.8 V

BLOCK = ROOT / "build/netlist/tsense.spice"
PROBES = {"i1": ("mnb", "nfet_01v8"), "i2": ("mpb", "pfet_01v8"), "ih": ("mhv_1", "pfet_01v8_hvt"),
          "icore": ("mnat_1", "nfet_03v3_nvt")}


@pytest.fixture(scope="module")
def block_point():
    print("operating point of the block's schematic, tt, 27 C, 1.8 V")
    probes = {key: f"@m.xdut.x{name}.msky130_fd_pr__{model}[id]" for key, (name, model) in PROBES.items()}
    deck = ("* tsense operating point\n" + sim.header("tt", 27.0) + f".include {BLOCK}\n"
            + "Vs vdd 0 1.8\nVo iout 0 0.9\nxdut vdd 0 vp vn iout tsense\n"
            + pelgrom.nodeset("xdut.xref", 1.8, "xdut.vpg", "xdut.vng")
            + ".save all " + " ".join(probes.values()) + "\n.op\n.end\n")
    result = sim.run(deck, base="build/sim/tests", name="block")
    point = {name: result.value(f"v({node})") for name, node in
             (("vp", "vp"), ("vn", "vn"), ("rail", "xdut.rail"), ("gate", "xdut.rg"), ("midn", "xdut.midn"))}
    point.update({key: abs(result.value(f"i({probe})")) for key, probe in probes.items()})
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())["cores"]
    point["devices"], point["ratios"] = sizing["devices"], sizing["ratios"]
    return point


def device_params(device):
    values = techparams.table(device["model"], device["w"], device["l"], corners=("tt",), temps=(27.0,))
    return values["tt"][techparams.temp_key(27.0)], equations.aspect(device["w"], device["l"], device.get("segments", 1))


def core_terms(point, prefix):
    """Tail device's parameters and the three aspects of one core, for equations 16 and 17."""
    params, s_c = device_params(point["devices"][f"{prefix}c"])
    s_b = device_params(point["devices"][f"{prefix}b"])[1]
    s_d = device_params(point["devices"][f"{prefix}d"])[1]
    return params, s_b, s_c, s_d


# The equations leave out body effect (Mnb, Mnd, Mpb and Mpd sit on midn and midp) and take one device's
# parameters for a whole core, so they agree to about 8 % at tt. The bounds below catch a voltage off by a
# factor of 2 or of the wrong sign, not a factor of 2 inside a logarithm (eta VT ln 2 is 4 % of V_N).

def test_equation_16_against_operating_point(block_point):
    params, s_b, s_c, s_d = core_terms(block_point, "Mn")
    predicted = equations.v_n(params["vth"], params["eta"], params["mucox"], 27.0, block_point["ratios"]["N"],
                              block_point["i1"], s_b, s_c, s_d)
    print(f"eq. 16 V_N {predicted * 1e3:.0f} mV, ngspice {block_point['vn'] * 1e3:.0f} mV at I1 {block_point['i1'] * 1e9:.2f} nA")
    assert predicted / block_point["vn"] == pytest.approx(1.0, abs=0.12)


def test_equation_17_with_the_rail(block_point):
    params, s_b, s_c, s_d = core_terms(block_point, "Mp")
    predicted = equations.v_p(block_point["rail"], params["vth"], params["eta"], params["mucox"], 27.0,
                              block_point["ratios"]["K"], block_point["i2"], s_b, s_c, s_d)
    print(f"eq. 17 V_P {predicted * 1e3:.0f} mV, ngspice {block_point['vp'] * 1e3:.0f} mV on a rail of "
          f"{block_point['rail'] * 1e3:.0f} mV")
    assert predicted / block_point["vp"] == pytest.approx(1.0, abs=0.12)


def test_equation_18_sign_and_size(block_point):
    nmos, s_nb, s_nc, s_nd = core_terms(block_point, "Mn")
    pmos, s_pb, s_pc, s_pd = core_terms(block_point, "Mp")
    sizes = {"nb": s_nb, "nc": s_nc, "nd": s_nd, "pb": s_pb, "pc": s_pc, "pd": s_pd}
    predicted = equations.v_diff(block_point["rail"], nmos, pmos, 27.0, block_point["ratios"]["N"],
                                 block_point["ratios"]["K"], block_point["i1"], block_point["i2"], sizes)
    simulated = block_point["vp"] - block_point["vn"]
    print(f"eq. 18 V_diff {predicted * 1e3:.0f} mV, ngspice {simulated * 1e3:.0f} mV")
    assert np.sign(predicted) == np.sign(simulated)
    assert predicted / simulated == pytest.approx(1.0, abs=0.3)


def test_rail_voltage(block_point):
    diode, s_diode = device_params(block_point["devices"]["Mhv"])
    follower, s_follower = device_params(block_point["devices"]["Mnat"])
    predicted = equations.rail_voltage(dict(diode, s=s_diode), dict(follower, s=s_follower), 27.0,
                                       block_point["ih"], block_point["icore"])
    print(f"rail {predicted * 1e3:.0f} mV by equation 13 twice, ngspice {block_point['rail'] * 1e3:.0f} mV")
    assert predicted / block_point["rail"] == pytest.approx(1.0, abs=0.2)


def test_saturation_margin_of_the_tail(block_point):
    params, s_b, s_c, _ = core_terms(block_point, "Mn")
    predicted = equations.saturation_margin(block_point["ratios"]["N"], params["eta"], 27.0, s_b, s_c)
    print(f"Vds of Mnc {predicted * 1e3:.0f} mV by equations 13 and 14, ngspice {block_point['midn'] * 1e3:.0f} mV")
    assert predicted / block_point["midn"] == pytest.approx(1.0, abs=0.25)


def test_line_deviation_of_a_parabola():
    temps = np.linspace(-40.0, 85.0, 11)
    values = 2e-3 * temps + 1e-6 * (temps - 22.5) ** 2
    deviation = equations.line_deviation(temps, values)
    expected = values - np.polyval(np.polyfit(temps, values, 1), temps)
    assert np.allclose(deviation, expected)
    assert abs(deviation.sum()) < 1e-12
