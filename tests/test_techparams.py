"""Technology parameters against temperature"""

import numpy as np
import pytest

from hyatherm import BuildError, sim
from hyatherm.sizing import techparams
from hyatherm.sizing.equations import thermal_voltage

# Sizes of the report, with vth0 of the model bin that ngspice picks (n sense, continuous/models_fet.spice).
# The native has no bin above L 0.908 um, so it is checked at L 0.905 um, the longest on the 5 nm grid.
MODELS = {
    "nfet_01v8": (4.0, 20.0, 0.514),
    "pfet_01v8": (6.0, 20.0, 1.071),
    "pfet_01v8_hvt": (1.0, 8.0, 1.138),
    "nfet_03v3_nvt": (2.0, 0.905, 0.071),
}

# Allowed distance of the fitted Vth from the bin's vth0
VTH_SPAN = 0.2


def piecewise(vgs, eta, vth, k, temp_c):
    # Join the exponential to the square law where value and slope agree (2 eta VT above Vth)
    vt = thermal_voltage(temp_c)
    join = vth + 2 * eta * vt
    weak = 2 * eta**2 * k * vt**2 * np.exp((vgs - vth) / (eta * vt) - 2)
    return np.where(vgs < join, weak, 0.5 * k * (vgs - vth) ** 2)


def ekv(vgs, eta, vth, k, temp_c):
    vt = thermal_voltage(temp_c)
    return 2 * eta**2 * k * vt**2 * np.log1p(np.exp((vgs - vth) / (2 * eta * vt))) ** 2


class FakeResult:
    def __init__(self, traces):
        self.traces = traces

    def trace(self, name):
        return self.traces[name]


def test_fit_recovers_piecewise_curve():
    print("piecewise curve: eta 1.35, Vth 0.45 V, k 200 uA/V^2 at 27 C")
    vgs = np.arange(0.0, 1.8001, 0.005)
    values = techparams.fit(vgs, piecewise(vgs, 1.35, 0.45, 2e-4, 27.0), 27.0)
    print(values)
    assert values["eta"] == pytest.approx(1.35, rel=0.005)
    assert values["vth"] == pytest.approx(0.45, abs=0.002)
    assert values["k"] == pytest.approx(2e-4, rel=0.01)


def test_fit_keeps_the_sign_of_a_native_threshold():
    # The EKV slope reaches 1/(eta VT) only far below threshold, so eta reads about 2 % high
    print("EKV curve of a native: eta 1.15, Vth -0.25 V, swept from -1.0 V")
    vgs = np.arange(-1.0, 1.8001, 0.005)
    values = techparams.fit(vgs, ekv(vgs, 1.15, -0.25, 2e-4, 27.0), 27.0)
    print(values)
    assert values["eta"] == pytest.approx(1.15, rel=0.025)
    assert values["vth"] == pytest.approx(-0.25, abs=0.002)
    assert values["k"] == pytest.approx(2e-4, rel=0.01)


def test_native_swept_from_zero_has_no_subthreshold_region():
    print("the native curve from Vgs = 0 starts above weak inversion")
    vgs = np.arange(0.0, 1.8001, 0.005)
    with pytest.raises(BuildError, match="subthreshold"):
        techparams.fit(vgs, ekv(vgs, 1.15, -0.25, 2e-4, 27.0), 27.0)


def test_flat_sweep_has_no_subthreshold_region():
    print("a current within one decade has no weak-inversion window")
    vgs = np.arange(0.0, 1.8001, 0.005)
    with pytest.raises(BuildError, match="subthreshold"):
        techparams.fit(vgs, 1e-6 * (1 + vgs), 27.0)


@pytest.mark.parametrize("bad", [0.0, -1e-12])
def test_zero_or_negative_current_stops(bad):
    print(f"one point of {bad:g} A in the sweep")
    vgs = np.arange(0.0, 1.8001, 0.005)
    current = piecewise(vgs, 1.35, 0.45, 2e-4, 27.0)
    current[40] = bad
    with pytest.raises(BuildError, match="zero or negative"):
        techparams.fit(vgs, current, 27.0)


def test_pfet_sweep_gives_a_threshold_magnitude(monkeypatch):
    print("pfet deck values (negative gate and source current) give a positive Vth")
    vgs = np.arange(0.0, 1.8001, 0.005)
    traces = {"v(g)": -vgs, "i(vs)": -piecewise(vgs, 1.4, 0.9, 6e-5, 27.0)}
    monkeypatch.setattr(sim, "run", lambda deck, base, name: FakeResult(traces))
    values = techparams.extract("pfet_01v8", 6.0, 20.0, "tt", 27.0)
    print(values)
    assert values["vth"] == pytest.approx(0.9, abs=0.002)
    assert values["mucox"] == pytest.approx(6e-5 * 20.0 / 6.0, rel=0.01)


def test_failing_corner_names_model_size_and_corner(monkeypatch, tmp_path):
    print("nfet_01v8 W 0.42 um L 20 um stops ngspice at ss (Pclm not positive)")
    monkeypatch.setattr(techparams, "CACHE", tmp_path)
    with pytest.raises(BuildError, match=r"nfet_01v8 W=0.42 L=20 at ss.*Pclm"):
        techparams.table("nfet_01v8", 0.42, 20.0, corners=("ss",), temps=(27.0,))
    assert "27.0" not in techparams.load(techparams.cache_path("nfet_01v8", 0.42, 20.0), "nfet_01v8", 0.42, 20.0,
                                         "sky130A")["corners"].get("ss", {})


def test_native_has_no_bin_at_l_4():
    print("nfet_03v3_nvt W 2 um L 4 um has no model bin")
    with pytest.raises(BuildError, match=r"nfet_03v3_nvt W=2 L=4 at tt.*valid modelname"):
        techparams.extract("nfet_03v3_nvt", 2.0, 4.0, "tt", 27.0)


@pytest.mark.parametrize("model", MODELS)
def test_model_at_tt(model):
    w, l, vth0 = MODELS[model]
    print(f"{model} W {w:g} L {l:g} at tt, -40, 27 and 85 C")
    values = techparams.table(model, w, l, corners=("tt",), temps=(-40.0, 27.0, 85.0))["tt"]
    for temp, point in values.items():
        print(f"  {temp:>6} C: eta {point['eta']:.3f}, Vth {point['vth']:.3f} V, mu*Cox {point['mucox'] * 1e6:.1f} uA/V^2")
    room, cold, hot = values["27.0"], values["-40.0"], values["85.0"]
    assert 1.0 < room["eta"] < 2.0
    assert abs(room["vth"] - vth0) < VTH_SPAN
    assert room["mucox"] > 0

    # Check the threshold falls with temperature in the n sense (signed for the native, whose Vth crosses 0 V)
    assert hot["vth"] < cold["vth"]
    assert hot["mucox"] < cold["mucox"]


def test_cache_is_reused(monkeypatch, tmp_path):
    print("a second call reads the cache and runs no ngspice")
    monkeypatch.setattr(techparams, "CACHE", tmp_path)
    calls = []
    real_run = sim.run

    def counted(*args, **kwargs):
        calls.append(args)
        return real_run(*args, **kwargs)

    monkeypatch.setattr(sim, "run", counted)
    first = techparams.table("nfet_01v8", 4.0, 20.0, corners=("tt",), temps=(27.0,))
    assert len(calls) == 1

    def refused(*args, **kwargs):
        raise AssertionError("ngspice ran for a cached point")

    monkeypatch.setattr(sim, "run", refused)
    assert techparams.table("nfet_01v8", 4.0, 20.0, corners=("tt",), temps=(27.0,)) == first
    assert (tmp_path / "sky130A_nfet_01v8_w4_l20.json").is_file()


def test_subthreshold_equation_by_hand():
    # The fit takes Vth and mu*Cox from the square law, not from the weak-inversion prefactor, so the first-order
    # equation is off by some tens of percent (ngspice reads about 0.76 of it here). The band 0.6 to 1.3 holds
    # that, and a factor 2 in mu*Cox, W/L or the prefactor (ratio near 0.38 or 1.5) falls outside it.
    print("nfet_01v8 W 4 L 20 at tt, 27 C: I = 2 eta muCox VT^2 (W/L) exp((Vgs - Vth)/(eta VT))")
    w, l = 4.0, 20.0
    point = techparams.table("nfet_01v8", w, l, corners=("tt",), temps=(27.0,))["tt"]["27.0"]
    vt = thermal_voltage(27.0)
    gate = round(point["vth"] - 6 * point["eta"] * vt, 3)
    predicted = 2 * point["eta"] * point["mucox"] * vt**2 * (w / l) * np.exp((gate - point["vth"]) / (point["eta"] * vt))

    deck = ("* subthreshold hand check\n" + sim.header("tt", 27.0) + f"Vd d 0 1.0\nVg g 0 {gate}\nVs s 0 0\n"
            + f"X1 d g s 0 sky130_fd_pr__nfet_01v8 W={w} L={l}\n.op\n.end\n")
    simulated = sim.run(deck, base="build/sim/tests", name="hand").value("i(vs)")
    ratio = simulated / predicted
    print(f"Vgs {gate:.3f} V: ngspice {simulated * 1e12:.1f} pA, equation {predicted * 1e12:.1f} pA, ratio {ratio:.3f}")
    assert 0.6 < ratio < 1.3
