import re
import shutil
import subprocess

import numpy as np
import pytest

from dhatura_sizer import characterise, cli, device, ngspice, record
from dhatura_sizer.lna import design
from project import ROOT, copy_project, make

TRUE = dict(mu0cox=310e-6, theta=0.8, lam=0.2, vth=0.45)
WIDTH, LENGTH = 2.0, 0.13


def synthetic(perturbation=0.0, seed=1):
    vgs, vds = np.meshgrid(np.arange(0.40, 1.00, 0.01), np.arange(0.10, 1.31, 0.05))
    vgs, vds = vgs.ravel(), vds.ravel()
    current = device.drain_current(vgs, vds, WIDTH, LENGTH, **TRUE)
    signs = np.random.default_rng(seed).choice([-1.0, 1.0], size=current.size)
    return vgs, vds, current * (1 + perturbation * signs)


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    width = record.load(ROOT / "design/lna_core.sizing.toml")["mos"]["M1"]["finger_width_um"]
    return characterise.characterise(["tt", "ff_hot"], tmp_path_factory.mktemp("characterise"), width)


# FIT OF EQ. 38

def test_fit_recovers_known_parameters():
    fit = device.fit(*synthetic(), WIDTH, LENGTH, vth_start=0.47)
    for name, value in TRUE.items():
        assert getattr(fit, name) == pytest.approx(value, rel=0.01), name
    assert fit.residual < 1e-6


def test_fit_inside_its_range_is_decided():
    assert device.fit(*synthetic(), WIDTH, LENGTH, vth_start=0.47).at_bound == ()


def test_fit_forced_to_a_bound_is_reported_undecided():
    # a current that rises faster than the square law wants a negative Theta, below its range
    vgs, vds = np.meshgrid(np.arange(0.40, 1.00, 0.01), np.arange(0.10, 1.31, 0.05))
    vgs, vds = vgs.ravel(), vds.ravel()
    current = device.drain_current(vgs, vds, WIDTH, LENGTH, **dict(TRUE, theta=-0.3))
    fit = device.fit(vgs, vds, current, WIDTH, LENGTH, vth_start=0.47, residual_limit=1.0)
    assert fit.theta == pytest.approx(0.0, abs=1e-9)
    assert fit.at_bound == ("theta",)


def test_fit_at_a_bound_is_named_in_the_printout(corners):
    devices = {name: design.corner_device(result) for name, result in corners.items()}
    notes = cli.fit_notes(devices)
    undecided = [name for name, data in devices.items() if data.fit.at_bound]
    assert len(notes) == len(undecided)
    for note in notes:
        assert "undecided" in note and "no predicted figure uses Eq. 38" in note


def test_residual_limit_is_sharp():
    data = synthetic(perturbation=0.02)
    residual = device.fit(*data, WIDTH, LENGTH, vth_start=0.47, residual_limit=1.0).residual
    assert 0.015 < residual < 0.025
    device.fit(*data, WIDTH, LENGTH, vth_start=0.47, residual_limit=residual * 1.01)
    with pytest.raises(device.FitError, match="rms error"):
        device.fit(*data, WIDTH, LENGTH, vth_start=0.47, residual_limit=residual * 0.99)


def test_fit_refuses_garbled_input():
    vgs, vds, current = synthetic()
    with pytest.raises(device.FitError, match="one length"):
        device.fit(vgs, vds[:-1], current, WIDTH, LENGTH, 0.47)
    current = current.copy()
    current[5] = np.nan
    with pytest.raises(device.FitError, match="finite"):
        device.fit(vgs, vds, current, WIDTH, LENGTH, 0.47)


def test_fit_refuses_too_few_points():
    vgs, vds, current = (values[:10] for values in synthetic())
    with pytest.raises(device.FitError, match="points"):
        device.fit(vgs, vds, current, WIDTH, LENGTH, 0.47)


def test_gm_is_the_derivative_of_the_current():
    step = 1e-6
    vgs, vds = np.array([0.6, 0.75]), np.array([1.2, 0.7])
    slope = (device.drain_current(vgs + step, vds, WIDTH, LENGTH, **TRUE)
             - device.drain_current(vgs - step, vds, WIDTH, LENGTH, **TRUE)) / (2 * step)
    assert device.transconductance(vgs, vds, WIDTH, LENGTH, **TRUE) == pytest.approx(slope, rel=1e-6)


# NOISE FACTOR

def test_noise_factor_against_model_drain_noise(corners):
    point = device.operating_point(corners["tt"])
    print(f"gamma/alpha: .noise {point['gamma_alpha']:.4f}, model sid {point['gamma_alpha_model']:.4f}")
    assert point["gamma_alpha"] == pytest.approx(point["gamma_alpha_model"], rel=0.05)


def test_noise_factor_by_hand():
    # 4 k T gm at 27 C (300.15 K) and 1 mS is 1.65761e-23 A2/Hz
    assert device.noise_factor(1.65761e-23, 1e-3, 27.0) == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(ValueError):
        device.noise_factor(1e-23, 0.0, 27.0)


# MIRROR COPY (R10)

@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_mirror_copy_against_ngspice(corners, corner, tmp_path):
    sizes = record.load(ROOT / "design/lna_core.sizing.toml")["mos"]
    width = sizes["M1"]["finger_width_um"]
    diode, copy = sizes["M3"]["fingers"], sizes["M1"]["fingers"]
    reference = 155e-6
    condition = ngspice.corners()[corner]
    finger = characterise.instance(width)
    deck = "\n".join([
        "mirror copy of M1",
        ngspice.header(condition),
        f"iref 0 g dc {reference:g}",
        f"vd d 0 dc {condition['vdd']:g}",
        *(finger.replace("x1 d g 0 0", f"xm3_{i} g g 0 0") for i in range(diode)),
        *(finger.replace("x1 d g 0 0", f"xm1_{i} d g 0 0") for i in range(copy)),
        ".control", "op", "let i1 = -i(vd)", "print i1", ".endc", ".end",
    ]) + "\n"
    simulated = ngspice.run(deck, tmp_path, ("i1",))["i1"]
    fit = device.fit_corner(corners[corner])
    predicted, _ = device.mirror_copy(fit, reference, diode * width, copy * width, condition["vdd"])
    print(f"{corner}: copy {predicted * 1e3:.4f} mA by Eq. 38, {simulated * 1e3:.4f} mA in ngspice")
    assert predicted == pytest.approx(simulated, rel=0.03)


# FINGER FORM (R6)

def gate_capacitance(tmp_path, instances, vgs):
    deck = "\n".join([
        "gate capacitance of M1",
        ngspice.header(ngspice.corners()["tt"]),
        f"vg g 0 dc {vgs:g} ac 1",
        "vd d 0 dc 1.2",
        *instances,
        ".control", "ac lin 1 1e9 1e9", "let cgg = imag(-i(vg)) / (2 * 3.141592653589793 * 1e9)", "print cgg",
        ".endc", ".end",
    ]) + "\n"
    return ngspice.run(deck, tmp_path, ("cgg",))["cgg"]


@pytest.fixture(scope="module")
def extracted_m1(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("extract")
    project = copy_project(folder / "project", names=("Makefile", "src", "design", "models", "netlist", "xschem",
                                                        "layout", "signoff", "benches", "views"))
    built = make(project, folder / "home", "netlist", "layout")
    assert built.returncode == 0, built.stderr[-2000:]
    result = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna_core"], cwd=project,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = (project / "build/extracted/lna_core.spice").read_text()
    # With wire resistance a net's other pieces are NET__*, so the terminals are matched by net.
    fingers = re.findall(r"^X\S+ (D1|S1)(?:__\S*)? g1(?:__\S*)? (?:S1|D1)(?:__\S*)? VSS(?:__\S*)? (sg13_lv_nmos .*)$",
                         netlist, re.MULTILINE)
    return [f"xm1_{i} {'d g 0' if first == 'D1' else '0 g d'} 0 {model}"
            for i, (first, model) in enumerate(fingers)]


@pytest.fixture(scope="module")
def m1_record():
    return record.load(ROOT / "design/lna_core.sizing.toml")["mos"]["M1"]


def predicted_m1(corners, m1_record):
    point = device.operating_point(corners["tt"])
    return m1_record["fingers"] * (point["cgs"] + point["cgd"]), point["vgs"]


def test_m1_gate_capacitance_in_extracted_form(corners, extracted_m1, m1_record, tmp_path):
    assert len(extracted_m1) == m1_record["fingers"]
    predicted, vgs = predicted_m1(corners, m1_record)
    simulated = gate_capacitance(tmp_path, extracted_m1, vgs)
    print(f"M1 Cgs + Cgd: tool {predicted * 1e15:.1f} fF, extracted form {simulated * 1e15:.1f} fF")
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_prelayout_fingers_are_told_apart(corners, m1_record, tmp_path):
    # One instance a finger with the kit's pre-layout estimate, as a schematic in finger form has it
    predicted, vgs = predicted_m1(corners, m1_record)
    instances = [f"xm1_{i} d g 0 0 sg13_lv_nmos w={m1_record['finger_width_um']:g}u l=0.13u ng=1"
                 for i in range(m1_record["fingers"])]
    simulated = gate_capacitance(tmp_path, instances, vgs)
    print(f"M1 Cgs + Cgd: tool {predicted * 1e15:.1f} fF, pre-layout fingers {simulated * 1e15:.1f} fF")
    assert abs(simulated / predicted - 1) > 0.05


@pytest.mark.xfail(strict=False, reason="listed miss: one many-finger instance is within 2% of the extracted "
                   "finger form (pre_layout=0), so the 5% check cannot tell the two apart")
def test_single_instance_is_told_apart(corners, m1_record, tmp_path):
    predicted, vgs = predicted_m1(corners, m1_record)
    width = m1_record["finger_width_um"] * m1_record["fingers"]
    simulated = gate_capacitance(tmp_path, [
        f"xm1 d g 0 0 sg13_lv_nmos w={width:g}u l=0.13u ng={m1_record['fingers']}"], vgs)
    print(f"M1 Cgs + Cgd: tool {predicted * 1e15:.1f} fF, one {m1_record['fingers']}-finger instance "
          f"{simulated * 1e15:.1f} fF")
    assert abs(simulated / predicted - 1) > 0.05


# THE KIT'S ID SURFACE AND SMALL-SIGNAL TABLE

def test_surface_derivatives_against_the_operating_point(corners):
    result = corners["tt"]
    point = result["operating_point"]
    first, _, _ = device.DrainSurface(result).taylor(point["vgs"], point["vds"])
    print(f"gm {first[0]:.5g} against {point['gm']:.5g}, gds {first[1]:.5g} against {point['gds']:.5g}, "
          f"gmb {first[2]:.5g} against {point['gmb']:.5g}")
    assert first[0] == pytest.approx(point["gm"], rel=0.01)
    assert first[1] == pytest.approx(point["gds"], rel=0.02)
    assert first[2] == pytest.approx(point["gmb"], rel=0.02)


def test_surface_body_derivatives_against_finite_differences(corners):
    surface = device.DrainSurface(corners["tt"])
    step = 0.01
    vgs, vds, vbs = 0.65, 1.1, -0.03
    first, second, _ = surface.taylor(vgs, vds, vbs)
    slope = (surface.current(vgs, vds, vbs + step) - surface.current(vgs, vds, vbs - step)) / (2 * step)
    assert first[2] == pytest.approx(slope, rel=1e-3)
    curvature = (surface.taylor(vgs, vds, vbs + step)[0][2] - surface.taylor(vgs, vds, vbs - step)[0][2]) / (2 * step)
    assert second[2, 2] == pytest.approx(curvature, rel=1e-2)


def test_surface_needs_its_body_planes(corners):
    short = dict(corners["tt"], body_grids=corners["tt"]["body_grids"][:3])
    with pytest.raises(device.FitError, match="planes of Vbs"):
        device.DrainSurface(short)


def test_surface_refuses_points_outside_its_grid(corners):
    surface = device.DrainSurface(corners["tt"])
    surface.current(0.7, 1.2)
    for vgs, vds, vbs in ((0.29, 1.2, 0.0), (1.01, 1.2, 0.0), (0.7, 0.09, 0.0), (0.7, 1.31, 0.0), (0.7, 1.2, -0.31),
                          (0.7, 1.2, 0.06)):
        with pytest.raises(device.FitError, match="outside"):
            surface.current(vgs, vds, vbs)


def test_surface_refuses_a_broken_grid(corners):
    broken = dict(corners["tt"], grid={key: values[:-1] for key, values in corners["tt"]["grid"].items()})
    with pytest.raises(device.FitError, match="rectangle"):
        device.DrainSurface(broken)


def test_table_refuses_a_bias_outside_it(corners):
    data = design.corner_device(corners["tt"])
    data.per_um(0.40)
    data.per_um(0.95)
    for vgs in (0.39, 0.96):
        with pytest.raises(design.DesignError, match="outside the small-signal table"):
            data.per_um(vgs)
