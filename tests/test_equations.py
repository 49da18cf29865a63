"""Reference equations against ngspice"""

import json
from pathlib import Path

import numpy as np
import pytest

from hyatherm import sim
from hyatherm.sizing import equations, reference, techparams

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/tsense_ref.spice"


def test_thermal_voltage_hand_value():
    assert equations.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# Listed miss: equation 4 leaves out the body effect of Mn2, whose source sits on Mn3. At the self-cascode
# sizing it reads Vds3 13 % high (76.5 mV against 68.0 mV), and equation 7 squares that into 32 % high.
@pytest.mark.xfail(strict=True, reason="equation 4 omits Mn2's body effect; equation 7 reads 32 % high")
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
