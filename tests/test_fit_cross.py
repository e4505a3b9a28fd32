import math
from pathlib import Path

import pytest

from switch_sizer import fit, spice

ROOT = Path(__file__).resolve().parents[1]
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
PMODEL = "sky130_fd_pr__pfet_g5v0d10v5"
SHAPE = "w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58"


@pytest.fixture(scope="module")
def corners():
    return fit.corners(ROOT / "signoff" / "amux8.limits.toml")


def row(corners, name, device):
    rows = fit.read_table(ROOT / "tests" / "cases" / "fit" / f"{name}.csv", corners[name])
    return fit.lookup(rows, device, 0.5, 5.0)


def echo(*names):
    return [f'echo "{name} = $&{name}"' for name in names]


def relative(value, reference):
    return abs(value / reference - 1)


@pytest.fixture(scope="module")
def tt_27(corners, tmp_path_factory):
    nfet = row(corners, "tt_27", "nfet")
    low = round(nfet["vt0_v"] - 0.3, 3)
    deck = "\n".join([
        "* second look at the tt_27 nfet row",
        f'.lib "{spice.kit_library()}" tt',
        ".temp 27",
        "vgc gc 0 dc 3.0 ac 1",
        f"xc 0 gc 0 0 {MODEL} {SHAPE}",
        "vdj dj 0 dc 0 ac 1",
        f"xj dj 0 0 0 {MODEL} {SHAPE}",
        "vbb bb 0 -1.5",
        "vgb gb 0 2.0",
        f"xb 0 gb 0 bb {MODEL} {SHAPE}",
        f"vg1 g1 0 {low:g}",
        f"vg2 g2 0 {low + 0.1:g}",
        f"xs1 0 g1 0 0 {MODEL} {SHAPE}",
        f"xs2 0 g2 0 0 {MODEL} {SHAPE}",
        ".control",
        "op",
        f"let vthb = @m.xb.m{MODEL}[vth]",
        f"let gs1 = @m.xs1.m{MODEL}[gds]",
        f"let gs2 = @m.xs2.m{MODEL}[gds]",
        *echo("vthb", "gs1", "gs2"),
        "ac lin 1 1e6 1e6",
        "let cg = abs(imag(i(vgc))) / (2 * pi * 1e6)",
        "let cd = abs(imag(i(vdj))) / (2 * pi * 1e6)",
        *echo("cg", "cd"),
        ".endc",
        ".end",
        "",
    ])
    values = spice.run_one("cross_tt_27", deck, ["vthb", "gs1", "gs2", "cg", "cd"], tmp_path_factory.mktemp("spice"))
    return nfet, values


def test_gate_capacitance_against_ac(tt_27):
    nfet, values = tt_27
    predicted = nfet["cox_f_per_um2"] * 5.0 * 0.5 + 2 * nfet["cov_f_per_um"] * 5.0
    assert relative(predicted, values["cg"]) < 0.05
    assert relative(2 * nfet["cox_f_per_um2"] * 2.5 + 2 * nfet["cov_f_per_um"] * 5.0, values["cg"]) > 0.05


def test_drain_capacitance_against_ac(tt_27):
    # at vgs = 0 the overlap part is a little larger than the table's value taken at 3.0 V
    nfet, values = tt_27
    junction = nfet["cj_f_per_um2"] * 1.45 + nfet["cjsw_f_per_um"] * 10.58
    predicted = junction + nfet["cov_f_per_um"] * 5.0
    assert relative(predicted, values["cd"]) < 0.10
    assert relative(predicted + nfet["cjsw_f_per_um"] * 10.58, values["cd"]) > 0.10


def test_body_effect_against_ngspice_vth(tt_27):
    nfet, values = tt_27
    params = [nfet[name] for name in fit.PARAMETERS]
    assert relative(fit.threshold(params, 1.5), values["vthb"]) < 0.05
    doubled = list(params)
    doubled[2] *= 2
    assert relative(fit.threshold(doubled, 1.5), values["vthb"]) > 0.05


def test_slope_factor_against_subthreshold_swing(tt_27):
    # the smooth overdrive falls as exp(x / 2nUT), so its swing is 2 n UT ln 10
    nfet, values = tt_27
    swing = 0.1 / math.log10(values["gs2"] / values["gs1"])
    fitted = 2 * nfet["n_slope"] * fit.thermal_voltage(27) * math.log(10)
    assert relative(fitted, swing) < 0.20
    assert relative(fitted / 2, swing) > 0.20


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_leakage_against_ngspice(corners, tmp_path, device):
    table_row = row(corners, "tt_125", device)
    model, sign = (MODEL, 1) if device == "nfet" else (PMODEL, -1)
    deck = "\n".join([
        f"* off current of one {device} at tt_125",
        f'.lib "{spice.kit_library()}" tt',
        ".temp 125",
        f"vd d 0 {sign * 3.0:g}",
        f"x1 d 0 0 0 {model} {SHAPE}",
        ".control",
        "op",
        "let off = abs(i(vd))",
        *echo("off"),
        ".endc",
        ".end",
        "",
    ])
    values = spice.run_one(f"leak_{device}", deck, ["off"], tmp_path)
    predicted = table_row["leak_a_per_um"] * 5.0
    assert relative(predicted, values["off"]) < 0.01
    assert relative(2 * predicted, values["off"]) > 0.01
